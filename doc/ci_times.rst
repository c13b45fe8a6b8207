CI stage times
==============

This table holds the stage times of one run of ``.ci/run`` on a clean clone of main with an empty ``HOME``. Each issue renews it. The budget for one full CI run of the finished project is 50 minutes on 2 cores, for both kits.

The run below was made with ``taskset -c 0,1 bash .ci/run`` on a machine of 8 cores, so that it used 2 of them. ``.ci/run`` prints the same table at its end.

.. list-table::
   :header-rows: 1

   * - Stage
     - Seconds
   * - install (tool check, gnuplot and tcllib where missing, pytest and scikit-rf from PyPI)
     - 2.0
   * - tests (``make test``, 735 tests)
     - 25.7
   * - sizing (``make sizing`` on both kits and the check of the committed constants and sizing files)
     - 52.7
   * - layout (11 gallery cells)
     - 0.5
   * - netlist (11 gallery schematics and the SKY130 core)
     - 0.7
   * - core (the core schematic and matching include typed out again and compared, ``make margins``)
     - 4.4
   * - ring and tub rule (11 cells)
     - 2.2
   * - ``signoff run signoff/lew_cells_sky130.toml``, with 3 faults
     - 18.9
   * - ``signoff run signoff/lna_core_sky130.toml``, four benches at three corners, 30 mismatch samples of two benches and 3 faults
     - 22.2
   * - ``signoff run signoff/lna_core_ihp.toml``
     - 2.0
   * - all signoff runs, side by side
     - 22.2
   * - total
     - 110.5

No stage is heavy yet. The sizing stage is the largest. It spends most of its time loading the SKY130 models, once for each of its six sweeps, the resistor deck, the stage decks and the agreement run, at about 5 s a load on one core. The SKY130 core run simulates its schematic only, because the core has no layout yet, and the SG13G2 core run only notes its open rows. The design review expects the transient benches (tran and iip3) on SG13G2 and the faults planted in the extracted cores to carry most of the budget once they exist.
