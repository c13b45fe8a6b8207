CI stage times
==============

This table holds the stage times of one run of ``.ci/run`` on a clean clone with an empty ``HOME``. Each issue renews it. The budget for one full CI run of the finished project is 50 minutes on 2 cores, for both kits.

Placeholder until the first clean run is recorded.
