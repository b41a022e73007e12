Crossings of the ranges
=======================

The sign-off corners pair slow silicon with low supply and fast silicon with high
supply and cold. The runs below cross the ranges the other ways, once each, outside
the sign-off. You start them with ``make crossings``, which runs each block's benches
from crossings/initra_crossings.toml (the sign-off configuration with four more
corners) into build/crossings/. The RF blocks are judged by the sparam, noise,
function and linearity benches and the trim DAC by the dac bench, each at its own
trim pick, on the schematic core, with no mismatch.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Crossing
   * - ss_cold_slow
     - ss
     - 1.62 V
     - -40 C
     - typical
     - slow and cold with typical passives
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
     - fast and hot at low supply
   * - ss_hot_rc_low
     - ss
     - 1.62 V
     - 85 C
     - low
     - slow transistors with low passives
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - -40 C
     - high
     - fast transistors with high passives

Results
-------

Every binding row is met at every crossing. The power row is specified at the
typical corner only, and is printed here for information.

.. list-table:: Figures at the trim pick
   :header-rows: 1

   * - Figure
     - ss_cold_slow
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - Trim pick
     - 6
     - 10
     - 14
     - 2
   * - S21 least (dB)
     - 16.31
     - 14.56
     - 12.84
     - 17.37
   * - S21 ripple (dB)
     - 1.51
     - 2.24
     - 2.04
     - 1.74
   * - S11 greatest (dB)
     - -16.64
     - -14.78
     - -14.75
     - -15.95
   * - NF greatest (dB)
     - 3.13
     - 4.06
     - 4.48
     - 2.75
   * - Transient gain at 4 GHz (dB)
     - 17.30
     - 16.15
     - 14.31
     - 18.54
   * - Power (mW)
     - 18.19
     - 20.67
     - 19.97
     - 25.18
   * - IIP3 (dBm)
     - -11.12
     - -9.96
     - -9.29
     - -9.36
   * - M1 against its replica
     - 0.935
     - 0.964
     - 0.935
     - 1.076
   * - DAC ratio error (%)
     - 0.016
     - 0.065
     - 0.112
     - 0.037

The trim reaches code 14 at ss_hot_rc_low, one code from the end of its range, so
that crossing has the least room for mismatch. The replica sets M1 7.6% above its
ratio at ff_cold_rc_high and 6.5% below it at ss_cold_slow and ss_hot_rc_low, which
the trim absorbs. IIP3 at ss_cold_slow is 0.1 dB short of the -11 dBm that the
linearity budget aims for, and 0.9 dB above the specification's -12 dBm, which the
model of release three will be held to.

Not run
-------

The crossings run neither the stability bench nor the mismatch samples, and they
simulate the schematic core, not the extracted one.
