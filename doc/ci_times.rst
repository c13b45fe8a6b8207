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
   * - tests (``make test``, 998 tests)
     - 21.1
   * - sizing (``make sizing`` on both kits and the check of the committed constants and sizing files)
     - 47.6
   * - layout (27 gallery cells)
     - 0.7
   * - netlist (27 gallery schematics and both cores)
     - 1.5
   * - core (both core schematics and matching includes typed out again and compared, ``make margins`` on both kits)
     - 4.1
   * - ring and tub rule (18 cells with MOSFETs)
     - 3.0
   * - ``signoff run signoff/lew_cells_sky130.toml``, 27 cells, 17 rows and 3 faults
     - 37.9
   * - ``signoff run signoff/lna_core_sky130.toml``, four benches at three corners, 30 mismatch samples of two benches and 3 faults
     - 37.0
   * - ``signoff run signoff/lna_core_ihp.toml``, four benches at three corners, 30 mismatch samples of two benches and 2 faults
     - 28.3
   * - all signoff runs, side by side
     - 37.9
   * - total
     - 117.5

No stage is heavy yet. The sizing stage is the largest. It spends most of its time loading the SKY130 models, once for each of its six sweeps, the resistor deck, the stage decks and the agreement run, at about 5 s a load on one core. The two core runs simulate their schematics only, because the cores have no layout yet. They run side by side with the gallery, so the three together take little more than the longest. The design review expects the transient benches (tran and iip3) on SG13G2 and the faults planted in the extracted cores to carry most of the budget once they exist.
