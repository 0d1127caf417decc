=========================
levelgate offsets results
=========================

1 Runs
======

The input offsets of the comparator and of both OTAs were run once over 10
fixed-seed mismatch samples at tt (schematic), as make offsets does. The
comparator was run as ``signoff sim signoff/levelgate.toml comparator
--corner tt --samples 10`` on the present clock generator, comparator and
bias cell. The OTAs were run as ``signoff sim signoff/levelgate.toml ota_ac
--corner tt --samples 10`` on the present OTA and networks with the bias
cell before its OTA outputs were raised to 1.1 times m1 (design note 4.10).
The offsets are input-referred and were not run again after that change.

2 Results
=========

The table gives each sample in mV. A dash is a sample that stopped with a
timestep too small at a p1 edge (design note 4.8) and gave no figure.

.. list-table::
   :header-rows: 1

   * - Sample
     - Comparator
     - OTA1
     - OTA2
   * - 1
     - 0.625
     - -2.276
     - 0.841
   * - 2
     - -1.625
     - -1.625
     - 2.165
   * - 3
     - -
     - -1.932
     - 0.061
   * - 4
     - -
     - 0.617
     - -1.130
   * - 5
     - -1.875
     - -1.811
     - -3.481
   * - 6
     - -
     - 0.421
     - 0.201
   * - 7
     - -0.375
     - 0.877
     - -0.709
   * - 8
     - -0.875
     - 0.903
     - -0.688
   * - 9
     - -0.375
     - 1.886
     - 0.547
   * - 10
     - -6.875
     - -0.022
     - -0.808

The comparator's seven figures give a mean of -1.6 mV and a sigma of 2.5 mV,
so 7.4 mV at 3 sigma against the 20 mV that the architecture allows. Its
search resolves 0.25 mV. Both OTAs give a sigma of about 1.5 mV. The nominal
runs give -0.125 mV for the comparator and -0.002 mV for both OTAs.
