CI stage times
==============

This table holds the stage times of one run of ``.ci/run`` on a clean clone of main with an empty ``HOME``. Each issue renews it. The budget for one full CI run of the finished project is 50 minutes on 2 cores, for both kits.

The run below was made with ``taskset -c 0,1 bash .ci/run`` on a machine of 8 cores, so that it used 2 of them. ``.ci/run`` prints the same table at its end.

.. list-table::
   :header-rows: 1

   * - Stage
     - Seconds
   * - install (tool check, gnuplot and tcllib where missing, pytest and scikit-rf from PyPI)
     - 1.5
   * - tests (``make test``, 1120 tests)
     - 32.5
   * - sizing (``make sizing`` on both kits and the check of the committed constants and sizing files)
     - 46.3
   * - layout (28 gallery cells)
     - 0.8
   * - netlist (28 gallery schematics and both cores)
     - 2.1
   * - core (both core schematics and matching includes typed out again and compared, ``make margins`` on both kits)
     - 5.3
   * - ring and tub rule (19 cells with MOSFETs)
     - 3.6
   * - ``signoff run signoff/lew_cells_sky130.toml``, 28 cells, 18 rows and 3 faults
     - 49.0
   * - ``signoff run signoff/lna_core_sky130.toml``, four benches at three corners, 30 mismatch samples of two benches and 3 faults
     - 47.6
   * - ``signoff run signoff/lna_core_ihp.toml``, four benches at three corners, 30 mismatch samples of two benches and 2 faults
     - 34.6
   * - all signoff runs, side by side
     - 49.0
   * - total
     - 141.0

No stage is heavy yet. The sizing and signoff stages are the largest. It spends most of its time loading the SKY130 models, once for each of its six sweeps, the resistor deck, the stage decks and the agreement run, at about 5 s a load on one core. The two core runs simulate their schematics only, because the cores have no layout yet. They run side by side with the gallery, so the three together take little more than the longest. The design review expects the transient benches (tran and iip3) on SG13G2 and the faults planted in the extracted cores to carry most of the budget once they exist.
