Crossings of the ranges
=======================

The sign-off corners pair slow silicon with low supply and fast silicon with high
supply and cold. The runs below cross the ranges the other ways, once each, outside
the sign-off. You start them with ``make crossings``, which runs each block's benches
from crossings/initra_crossings.toml (the sign-off configuration with four more
corners) into build/crossings/. The RF blocks are judged by the sparam, noise,
function and linearity benches and the trim DAC by the dac bench, each at its own
trim pick, with the core extracted from its layout and no mismatch.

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

Every binding row is met at every crossing (runs of ``make crossings`` with the
current core). The power row is specified at the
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
     - 9
     - 14
     - 2
   * - S21 least (dB)
     - 14.95
     - 13.10
     - 11.37
     - 16.25
   * - S21 ripple (dB)
     - 1.62
     - 2.24
     - 2.01
     - 1.87
   * - S11 greatest (dB)
     - -16.02
     - -14.52
     - -14.81
     - -15.71
   * - NF greatest (dB)
     - 3.30
     - 4.40
     - 4.77
     - 2.89
   * - Transient gain at 4 GHz (dB)
     - 16.02
     - 14.65
     - 12.78
     - 17.51
   * - Power (mW)
     - 18.01
     - 20.20
     - 19.74
     - 25.00
   * - IIP3 (dBm)
     - -10.49
     - -9.05
     - -8.43
     - -9.01
   * - M1 against its replica
     - 0.933
     - 0.962
     - 0.934
     - 1.078
   * - DAC ratio error (%)
     - 0.016
     - 0.065
     - 0.112
     - 0.037

The trim reaches code 14 at ss_hot_rc_low, one code from the end of its range, so
that crossing has the least room for mismatch, and S21 there is 11.37 dB, 1.4 dB over
the specification. The replica sets M1 7.8% above its ratio at ff_cold_rc_high and
6.7% below it at ss_cold_slow and ss_hot_rc_low, which the trim absorbs. The DAC
ratio error is a DC figure, which the core's wiring capacitance does not move.

Not run
-------

The crossings run neither the stability bench nor the mismatch samples.
