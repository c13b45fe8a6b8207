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
   * - tests (``make test``, 1404 tests, and the SKY130 layouts that the LEF test reads)
     - 57.6
   * - sizing (``make sizing`` on both kits and the check of the committed constants and sizing files)
     - 64.8
   * - layout (30 gallery cells and the SKY130 core)
     - 1.0
   * - netlist (30 gallery schematics and both cores)
     - 2.4
   * - core (both core schematics typed out again, the SKY130 core extracted and its matching include computed again, the SG13G2 one from its schematic, all compared, ``make margins`` on both kits)
     - 13.7
   * - ring and tub rule (19 gallery cells with MOSFETs and the SKY130 core)
     - 5.3
   * - ``signoff run signoff/lew_cells_sky130.toml``, 30 cells, 20 rows and 3 faults
     - 68.7
   * - ``signoff run signoff/lna_core_sky130.toml``, five benches and the coupling command at three corners, 30 mismatch samples of two benches and 7 faults, on the extracted core
     - 181.3
   * - ``signoff run signoff/lna_core_ihp.toml``, four benches at three corners, 30 mismatch samples of two benches and 2 faults
     - 43.8
   * - all signoff runs, side by side
     - 181.4
   * - total
     - 328.1

No stage is heavy yet. The signoff and sizing stages are the largest. The sizing stage spends most of its time loading the SKY130 models, once for each of its six sweeps, the resistor deck, the stage decks and the agreement run, at about 5 s a load on one core. The SKY130 core run is the longest signoff run, since it extracts the core with wire resistance and simulates every bench on the extracted netlist, and five of its seven faults rebuild and extract a copy of the core. The SG13G2 core run still simulates its schematic only. The three runs stand side by side, so together they take little more than the longest. The design review expects the transient benches (tran and iip3) on SG13G2 and the faults planted in the extracted cores to carry most of the budget once they exist.
