.. This file is written by make datasheet-rows (doc/datasheet_rows.py) from build/signoff/ctia_core/report.json of
   the last whole run of signoff/ctia_core.toml, and is not edited by hand.


.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Extracted wiring (fF)
   * - ctia_ota
     - 7398
     - 650
   * - ctia_bank
     - 14978
     - 1111
   * - ctia_cds
     - 6940
     - 431
   * - ctia_sf
     - 5834
     - 749
   * - ctia_bias
     - 2154
     - 251
   * - ctia_ls
     - 152
     - 20
