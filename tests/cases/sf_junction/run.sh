#!/bin/sh
set -eu

corner=$1
out=$2
kit=$PDK_ROOT/sky130A/libs.tech/combined
deck=$(cd "$(dirname "$0")" && pwd)/sf_junction.sp

# CORNERS AS IN THE SIGN-OFF
case $corner in
    tt) fet=tt res=nom cap=nom rescap=res_typical__cap_typical temp=27 vdd=1.8 ;;
    slow_cold) fet=ss res=high cap=high rescap=res_high__cap_high temp=-40 vdd=1.62 ;;
    fast_hot) fet=ff res=low cap=low rescap=res_low__cap_low temp=125 vdd=1.98 ;;
    *) echo "sf_junction: unknown corner $corner" >&2; exit 2 ;;
esac

# KIT MODELS AND SETTINGS
mkdir -p "$out"
cat > "$out/kit.inc" <<END
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_$fet.spice
.include $kit/continuous/parameters_res_$res.spice
.include $kit/continuous/parameters_cap_$cap.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$fet.spice
.include $kit/corners/$fet/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd vddd=$vdd
END
cat > "$out/.spiceinit" <<END
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
END

# RUN
cd "$out"
ngspice -b "$deck" > run.log 2>&1 || { echo "$corner: ngspice failed, see $out/run.log" >&2; exit 1; }

# FIGURES
# A failed measure leaves its figure unprinted, so each one must be found in the log. A window past the end of a
# shortened run reads zero instead, so each run must also have reached 100 us.
status=0
for method in trap gear; do
    grep -q "^${method}_end_us = 1.0000000000e+02$" run.log || { echo "$corner: $method run did not reach 100 us" >&2; status=1; }
    for figure in reset_mv top_mv step_mv plain_pp_mv junction_pp_mv; do
        line=$(grep "^${method}_$figure = " run.log) || { echo "$corner: ${method}_$figure not measured" >&2; status=1; continue; }
        echo "$corner: $line"
    done
done
exit $status
