CI stage times
==============

This table holds the stage times of one run of ``.ci/run`` on a clean clone of main with an empty ``HOME``. Each issue renews it. The budget for one full CI run of the finished project is 50 minutes on 2 cores, for both kits.

The run below was made with ``taskset -c 0,1 bash .ci/run`` on a machine of 8 cores, so that it used 2 of them. ``.ci/run`` prints the same table at its end.

.. list-table::
   :header-rows: 1

   * - Stage
     - Seconds
   * - install (tool check, gnuplot and tcllib where missing, pytest and scikit-rf from PyPI)
     - 2.6
   * - tests (``make test``, 1541 tests, and the SKY130 layouts that the LEF test reads)
     - 59.6
   * - sizing (``make sizing`` on both kits and the check of the committed constants and sizing files)
     - 84.4
   * - layout (32 gallery cells and the SKY130 core)
     - 1.1
   * - netlist (32 gallery schematics and both cores)
     - 3.1
   * - core (both core schematics typed out again, the SKY130 core extracted and its matching include computed again, the SG13G2 one from its schematic, all compared, ``make margins`` on both kits)
     - 15.3
   * - studies (``make resnoise`` and ``make noisebudget`` on the extracted SKY130 core)
     - 68.1
   * - ring and tub rule (19 gallery cells with MOSFETs and the SKY130 core)
     - 5.9
   * - ``signoff run signoff/lew_cells_sky130.toml``, 32 cells, 21 rows and 3 faults
     - 80.1
   * - ``signoff run signoff/lna_core_sky130.toml``, five benches and the coupling command at three corners, 30 mismatch samples of two benches and 8 faults, on the extracted core
     - 233.4
   * - ``signoff run signoff/lna_core_ihp.toml``, four benches at three corners, 30 mismatch samples of two benches and 3 faults
     - 54.3
   * - all signoff runs, side by side
     - 233.4
   * - total
     - 473.7

No stage is heavy yet. The signoff, sizing and studies stages are the largest. The sizing stage spends most of its time loading the SKY130 models, once for each of its six sweeps, the resistor deck, the stage decks and the agreement run, at about 5 s a load on one core. The SKY130 core run is the longest signoff run, since it extracts the core with wire resistance and simulates every bench on the extracted netlist, and five of its eight faults rebuild and extract a copy of the core. The SG13G2 core run still simulates its schematic only. The three runs stand side by side, so together they take little more than the longest. The design review expects the transient benches (tran and iip3) on SG13G2 and the faults planted in the extracted cores to carry most of the budget once they exist.
