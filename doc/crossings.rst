Crossings of the ranges
=======================

The sign-off corners pair slow silicon with low supply and fast silicon with high
supply and cold. The runs below cross the ranges the other ways, once each, outside
the sign-off. You start them with ``make crossings``, which runs each block's benches
from crossings/initra_crossings.toml (the sign-off configuration with four more
corners) into build/crossings/, one ``signoff sim`` call a corner over the machine's
cores. The RF blocks are judged by the sparam, noise, function and linearity
benches, the trim DAC by the dac bench, and the power-down by the standby and wake
benches, each at its own trim pick, with the core extracted from its layout and no
mismatch.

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

The figures below are from one run of ``make crossings`` on the release-four
circuit and core. Every binding row is met at every crossing. The power row and the
stretch row nf_typical are specified at the typical corner only; signoff prints
them as missed at some crossings (power 24.82 mW at ff_cold_rc_high, nf_typical
4.41 dB at ff_hot_low and 4.78 dB at ss_hot_rc_low), so ``make crossings`` ends
with a non-zero status, and they are given here for information.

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
     - 14.93
     - 13.08
     - 11.37
     - 16.22
   * - S21 ripple (dB)
     - 1.63
     - 2.24
     - 2.01
     - 1.87
   * - S11 greatest (dB)
     - -16.06
     - -14.50
     - -14.81
     - -15.69
   * - NF greatest (dB)
     - 3.31
     - 4.41
     - 4.78
     - 2.90
   * - Transient gain at 4 GHz (dB)
     - 15.93
     - 14.57
     - 12.73
     - 17.38
   * - Power (mW)
     - 17.88
     - 20.11
     - 19.67
     - 24.82
   * - IIP3 (dBm)
     - -10.51
     - -9.08
     - -8.45
     - -9.05
   * - M1 against its replica
     - 0.930
     - 0.963
     - 0.935
     - 1.064
   * - DAC ratio error (%)
     - 0.009
     - 0.035
     - 0.036
     - 0.032
   * - Current from vdd in standby (uA)
     - 0.0022
     - 0.245
     - 0.0071
     - 0.0020
   * - Wake time (ns)
     - 227
     - 189
     - 193
     - 234
   * - Gain before standby and after the wake, wake bench (dB)
     - 15.19, 15.19
     - 13.71, 13.71
     - 11.91, 11.90
     - 16.65, 16.64
   * - Output DC level, on and in standby (V)
     - 0.385, 1.069
     - 0.447, 1.336
     - 0.371, 1.248
     - 0.771, 1.495
   * - iref pin in standby (V)
     - 0.962
     - 0.902
     - 0.882
     - 0.980
   * - S21 at 2.4 GHz (dB)
     - 7.09
     - 5.56
     - 3.82
     - 8.40
   * - S21 from 5.15 to 5.85 GHz, least and greatest (dB)
     - 13.95, 14.64
     - 11.49, 12.56
     - 9.87, 10.89
     - 14.94, 15.82
   * - 3 dB band edges (GHz)
     - 2.937, 6.102
     - 2.964, 5.314
     - 2.956, 5.526
     - 2.955, 5.748
   * - Group delay in band, least and greatest (ps)
     - 116.6, 277.3
     - 115.7, 284.3
     - 118.7, 278.6
     - 115.5, 279.5

The trim reaches code 14 at ss_hot_rc_low, one code from the end of its range, so
that crossing has the least room for mismatch, and S21 there is 11.37 dB, 1.4 dB over
the specification. The replica sets M1 6.4% above its ratio at ff_cold_rc_high and
7.0% below it at ss_cold_slow, which the trim absorbs. The DAC ratio error is a DC
figure, which the core's wiring capacitance does not move. Standby draws most at
ff_hot_low, fast and hot: 0.245 uA, a quarter of the limit. The wake is slowest at ff_cold_rc_high, 234 ns, against
267 ns at ss_hot in the sign-off run.

Not run
-------

The crossings run neither the stability bench nor the mismatch samples, and not
the model bench, so the model's IIP3 and agreement rows are not judged here; the
transistors' IIP3 is the linearity bench's.
