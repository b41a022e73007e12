Crossings of the ranges
=======================

The sign-off corners pair slow silicon with low supply and fast silicon with high
supply and cold. The runs below cross the ranges the other ways, once each, outside
the sign-off. You start them with ``make crossings``, which runs each block's benches
from crossings/initra_crossings.toml (the sign-off configuration with four more
corners) into build/crossings/, one ``signoff sim`` call a corner over the machine's
cores. The RF blocks are judged by the sparam, noise, function and linearity
benches, the trim DAC by the dac bench, and the power-down by the standby and wake
benches, each at its own trim pick, with the core, the buffer and the bias network
extracted from their layouts and no mismatch.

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

The figures below are from one run of ``make crossings`` on the release-five
circuit, with the core, the buffer and the bias network extracted from their
layouts. Every binding row is met at every crossing. The power row and the stretch
row nf_typical are specified at the typical corner only; signoff prints them as
missed at some crossings (power 24.86 mW at ff_cold_rc_high, nf_typical 4.45 dB at
ff_hot_low and 4.81 dB at ss_hot_rc_low), so ``make crossings`` ends with a
non-zero status, and they are given here for information. In that run signoff also
printed off_current as not measured at ss_cold_slow, because 0.00086 uA looked to
it like a figure without its unit prefix. The standby bench now declares that
figure as printed in uA.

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
     - 14.49
     - 12.72
     - 10.97
     - 15.82
   * - S21 ripple (dB)
     - 1.76
     - 2.32
     - 2.10
     - 1.99
   * - S11 greatest (dB)
     - -16.06
     - -14.49
     - -14.83
     - -15.69
   * - NF greatest (dB)
     - 3.31
     - 4.45
     - 4.80
     - 2.91
   * - Transient gain at 4 GHz (dB)
     - 15.54
     - 14.24
     - 12.37
     - 17.01
   * - Power (mW)
     - 17.72
     - 20.07
     - 19.49
     - 24.86
   * - IIP3 (dBm)
     - -10.44
     - -8.97
     - -8.38
     - -8.97
   * - M1 against its replica
     - 0.930
     - 0.962
     - 0.934
     - 1.064
   * - DAC ratio error (%)
     - 0.009
     - 0.035
     - 0.035
     - 0.031
   * - Current from vdd in standby (uA)
     - 0.0009
     - 0.221
     - 0.0097
     - 0.0022
   * - Wake time (ns)
     - 233
     - 194
     - 198
     - 238
   * - Gain before standby and after the wake, wake bench (dB)
     - 14.79, 14.78
     - 13.36, 13.37
     - 11.53, 11.53
     - 16.26, 16.26
   * - Output DC level, on and in standby (V)
     - 0.383, 1.059
     - 0.451, 1.332
     - 0.370, 1.236
     - 0.775, 1.492
   * - iref pin in standby (V)
     - 0.962
     - 0.902
     - 0.882
     - 0.980
   * - S21 at 2.4 GHz (dB)
     - 6.96
     - 5.45
     - 3.69
     - 8.28
   * - S21 from 5.15 to 5.85 GHz, least and greatest (dB)
     - 13.70, 14.21
     - 11.31, 12.23
     - 9.64, 10.51
     - 14.75, 15.45
   * - 3 dB band edges (GHz)
     - 2.925, 6.247
     - 2.953, 5.288
     - 2.945, 5.511
     - 2.943, 5.806
   * - Group delay in band, least and greatest (ps)
     - 109.9, 276.1
     - 110.2, 282.7
     - 113.1, 276.9
     - 109.1, 278.2

The trim reaches code 14 at ss_hot_rc_low, one code from the end of its range, so
that crossing has the least room for mismatch, and S21 there is 10.97 dB, 0.97 dB
over the specification (11.37 dB in release four, with only the core extracted).
The replica sets M1 6.4% above its ratio at ff_cold_rc_high and 7.0% below it at
ss_cold_slow, which the trim absorbs. The DAC ratio error is a DC figure, which
the wiring capacitance does not move. Standby draws most at ff_hot_low, fast and
hot: 0.221 uA, a quarter of the limit. The wake is slowest at ff_cold_rc_high,
238 ns, against 273 ns at ss_hot in the sign-off run.

Not run
-------

The crossings run neither the stability bench nor the mismatch samples, and not
the model bench, so the model's IIP3 and agreement rows are not judged here; the
transistors' IIP3 is the linearity bench's.
