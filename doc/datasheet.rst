Initra datasheet
================

Initra is a fully differential low-noise amplifier for UWB band group 1 (3.1 to
4.8 GHz) on SKY130. It takes the 100-ohm differential antenna port of an
impulse-radio receiver and drives a 100-ohm differential load beside a mixer input
of 150 fF a side. It gives 11.8 to 15.5 dB of gain (S21, least across the band)
and a noise figure of 3.0 to 4.8 dB over the corners, and it draws 22.7 mW at
the typical corner (1.8 V, 27 C).

Each half has a common-gate input device whose gate is driven from the opposite
input through a coupling capacitor, which boosts the input transconductance by
about 1.8. A common-source stage stacked on it reuses its current, the two stages
are tuned low (f_L) and high (f_H) in the band, and a source follower drives the
output. A 4-bit trim DAC sets the core current, because the input match follows
the input transconductance, and a production procedure picks the code from the
measured S11.

Block diagram
-------------

::

                     Ls to vss        L1, C1 at d1               L2 at d2
    rf_inp/rf_inn --> [CG pair: M1, Cc, Cn] --d1--> [CS pair: M2, Rdeg, Cn2] --d2--> [buffer: M3, M4] --> rf_outp/rf_outn
                           ^ gp/gn                     ^ g2p/g2n                         ^ vb3
                           |                           |                                 |
    iref, trim[3:0] --> [trim DAC] --itrim, ifix--> [bias: replica, 6/7 vdd divider, bleed sinks, feeds]
                             ^ en_buf, en_n                 ^ en

The drawn core holds both pairs, their capacitors and the trim DAC. The
inductors (Ls, L1, L2), the buffer and the bias network stay outside it.

Pins
----

The subcircuit ``initra_lna`` in circuit/initra_lna.spice takes its ports in
this order.

.. list-table::
   :header-rows: 1
   :widths: 22 12 26 40

   * - Pin
     - Direction
     - Level
     - Description
   * - rf_inp, rf_inn
     - input
     - about 0.02 V DC through Ls
     - Differential RF input, 100 ohm
   * - rf_outp, rf_outn
     - output
     - 0.37 to 0.78 V DC on, 1.07 to 1.50 V in standby
     - Source-follower outputs into 100 ohm differential and the mixer input
   * - en
     - input
     - 1.8 V CMOS
     - High for on, low for standby
   * - trim3 to trim0
     - input
     - 1.8 V CMOS, static
     - Bias trim code, trim3 is the MSB
   * - iref
     - input
     - 0.91 to 0.99 V, on and in standby
     - Reference current, 50 uA sourced into the pin
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Single supply
   * - vss
     - ground
     - 0 V
     - Ground and substrate

The trim DAC takes its cascode bias from the reference itself, so the iref pin
sinks its current at about 1 V whether en is high or low, and draws nothing from
vdd. Keep the reference on through standby.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners simulated
   * - Supply vdd
     - 1.62 to 1.98 V
     - 1.8 V (tt), 1.62 V (ss_hot, ss_cold), 1.98 V (ff_cold)
   * - Temperature
     - -40 to 85 C
     - 27 C (tt), 85 C (ss_hot), -40 C (ss_cold, ff_cold)
   * - Process
     - tt, ss, ff
     - tt, ss_hot, ss_cold, ff_cold
   * - Reference current
     - 50 uA
     - 50 uA, with 1 Mohm and 1 pF beside it
   * - Source
     - 100 ohm differential
     - 100 fF of pad from each input to ground
   * - Load
     - 100 ohm differential
     - 150 fF from each output to ground (mixer input)

Every figure below is taken at the code that the trim procedure picked at that
corner, with the source and load above.

Figures
-------

The tables at the end of this datasheet (doc/datasheet_figures.rst, included
below) give every row of the specification and every other figure that the
benches print, with the least, typical and greatest value over the corners, its
source and the run that made it. ``make datasheet-table`` generates them from the
last sign-off run. The source is one of:

- extracted core: transistors, with the drawn core (both pairs, their capacitors
  and the trim DAC) extracted from its layout with its wiring capacitance, and the
  buffer, bias network and inductors as schematic;
- extracted: the drawn core alone, extracted;
- model: the Verilog-A model, fitted at that corner to the extracted core at the
  trim pick.

The main figures of that run, ``signoff run signoff/initra.toml --release``:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - Least
     - Typical
     - Greatest
     - Source
   * - S21, least across the band (dB)
     - 11.76
     - 14.55
     - 15.48
     - extracted core
   * - S21 ripple across the band (dB)
     - 1.23
     - 1.88
     - 2.75
     - extracted core
   * - S11, worst across the band (dB)
     - -16.16
     - -15.56
     - -15.00
     - extracted core
   * - Noise figure, worst across the band (dB)
     - 3.04
     - 3.84
     - 4.80
     - extracted core
   * - IIP3 at 4.0 GHz (dBm)
     - -10.16
     - -9.02
     - -7.76
     - model
   * - Model S21 at 4.0 GHz against the transistors (dB)
     - 0.10
     - 0.13
     - 0.15
     - model
   * - Power at tt (mW)
     -
     - 22.65
     -
     - extracted core
   * - Current from vdd in standby (uA)
     - 0.002
     - 0.005
     - 0.009
     - extracted core
   * - Wake time (ns)
     - 165
     - 187
     - 267
     - extracted core

Production trim
---------------

The trim code sets the core current to iref·(8+code)/16 times a fixed ratio, from
0.5 to 1.44 times its value at code 8. To pick it, measure the 2-port
S-parameters at all 16 codes, save one Touchstone file per code as code00.s2p to
code15.s2p in one folder (RI, MA or DB, any frequency unit, 100-ohm reference),
and run:

::

    tclsh scripts/trim.tcl DIR

For each code the procedure takes the worst S11 from 3.1 to 4.8 GHz, finds the
least of these 16 values, and picks the lowest code whose worst S11 lies within
0.1 dB of it. It prints ``code = N``, ``s11_worst_db = X`` and ``range_end``,
which is 1 when the pick is code 0 or 15, because the trim range is then used
up. A missing, garbled or short file, or a reference other than 100 ohm, stops it
with a message that names the file, and no code is picked.

.. list-table:: Codes picked in the sign-off run
   :header-rows: 1

   * - Corner
     - Code
     - Codes of the mismatch samples
   * - tt
     - 8
     - 7 to 9
   * - ss_hot
     - 13
     - 12 to 14
   * - ss_cold
     - 6
     - 4 to 7
   * - ff_cold
     - 2
     - 1 to 3

Every bench that runs the procedure (sparam, noise, function, standby, wake and
model) picked the same code at each corner of that run. The codes of the mismatch
samples come from the sparam bench. No corner or sample picked code 0 or 15.

Power and size
--------------

The core and bias draw 22.65 mW from vdd and iref at tt (12.56 mA from 1.8 V),
settled, in the function bench of that run. In standby they draw 0.002 to
0.009 uA from vdd (see Power-down). The drawn core is 330.8 by 124.9 um. The three
inductors of each half (Ls 4 nH, L1 13 nH, L2 4.5 nH, Q of 8 at 4 GHz), the buffer
and the bias network are placed outside the core.

.. image:: plots/initra_core_layout.png

Power-down
----------

Pin en switches the amplifier between on (en high) and standby (en low). A
duty-cycled receiver holds en low between its listening windows and raises it
a wake time before each window opens. en is a 1.8 V CMOS input into an
inverter of the bias network, which also drives the standby switches, so the
pin needs no buffer of its own. Keep the trim pins at the code picked in
production through standby.

In standby every current source of the amplifier is off: the trim DAC's banks and
its base and fixed sinks, the PMOS flips (under an hvt header that en opens), the
replica, the bleed and follower sinks and the M2 gate divider. No current-setting
node floats: the DAC outputs are held at vdd, the M1 gate reference and the
follower bias at vss, and the divider's foot is open so the M2 gates go to vdd.
The standby entry kicks them above vdd, and after the 250 ns of standby that the
wake bench holds they are still 0.02 to 0.10 V above it; 10 us after en falls they
sit at vdd (standby bench). No standby switch is in a signal path. The reference
keeps flowing into the iref pin, which holds the DAC's cascode bias, so keep the
reference source on through standby; the current from vdd below does not include
it.

The table gives the standby and wake figures of the standby and wake benches in
the sign-off run ``signoff run signoff/initra.toml --release``, with the core
extracted, at each corner's trim pick. The current in standby is the mean
current from vdd from 5 to 10 us after en falls. The wake time runs from en
crossing half of vdd, on a 100 ps edge through 1 kohm after 250 ns of standby,
to the last time that the output's amplitude at 4.0 GHz (a -40 dBm tone, read
in windows of four cycles) lies more than 1 dB from its value before standby.

.. list-table:: Standby and wake at the trim pick
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Current from vdd in standby (uA, at most 1)
     - 0.0046
     - 0.0093
     - 0.0023
     - 0.0025
   * - Current from vdd with en high (mA)
     - 12.54
     - 12.01
     - 11.03
     - 12.52
   * - Wake time (ns, at most 1000)
     - 187
     - 267
     - 259
     - 165
   * - Gain at 4.0 GHz before standby and 1 us after the wake (dB)
     - 14.97, 14.97
     - 11.77, 11.77
     - 15.12, 15.13
     - 16.50, 16.49
   * - Output DC level with en high (V)
     - 0.555
     - 0.366
     - 0.382
     - 0.778
   * - Output DC level in standby (V)
     - 1.377
     - 1.248
     - 1.069
     - 1.495
   * - iref pin, on and in standby (V)
     - 0.927
     - 0.952
     - 0.994
     - 0.909
   * - Supply current, peak at the wake over 1 ns windows (mA)
     - 12.55
     - 12.04
     - 11.05
     - 12.52
   * - Supply current at the wake, overshoot of its settled value (%)
     - 0.10
     - 0.15
     - 0.09
     - 0.00
   * - M1 current at the wake, overshoot (%)
     - 0.51
     - 0.91
     - 0.55
     - 0.01
   * - M1 gate reference vg1 at the wake, overshoot (%)
     - 1.26
     - 1.26
     - 0.96
     - 0.25

Use the figures this way:

- Standby current. The amplifier draws nanoamps from vdd in standby at the
  sign-off corners. At ff, 85 C and 1.62 V (the crossing ff_hot_low, doc/crossings.rst)
  it draws 0.25 uA, the most of the corners run.
- Wake time. Raise en at least 270 ns before the listening window opens. The
  supply current comes back without overshoot of note (at most 0.15% over its
  settled value), so the supply needs no more headroom at the wake than in the
  on state. The plot below shows the output's envelope through the wake at
  every corner.
- Output level. In standby the follower sinks are off and the outputs rise to
  1.07 to 1.50 V, against 0.37 to 0.78 V on. A DC-coupled mixer input sees that
  step at each wake and each standby entry; couple it through capacitors where
  the mixer cannot take it.
- Reference. The iref pin sits at 0.91 to 0.99 V both on and in standby and
  never above vdd, so a reference source needs a compliance of 1.0 V at the pin
  at the sign-off corners.
- Gain. The wake bench steps at 8 points a cycle, so its gain reads 0.6 to
  1.0 dB below the function bench's. The wake time compares the gain with its own
  value before standby in the same run, so that offset cancels.

The benches do not measure how fast the amplifier enters standby: the current
in standby is read from 5 us after en falls.

Output envelope through a wake, against its value before standby, at each
corner's trim pick:

.. image:: plots/wake_envelope.png

Out of band and group delay
---------------------------

The second stage peaks at 6.4 to 6.65 GHz, so the passband reaches into the
5 GHz WLAN band, and an interferer there reaches the mixer with about the gain
of the band. The sparam bench of the sign-off run reads these figures from one
sweep of 1 to 12 GHz at each corner's trim pick. No row of the specification
reads them.

.. list-table:: Out of band and group delay at the trim pick
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 2.4 GHz (dB)
     - 6.64
     - 3.99
     - 7.18
     - 8.13
   * - S21 from 5.15 to 5.85 GHz, least and greatest (dB)
     - 13.32, 14.16
     - 11.61, 11.87
     - 14.97, 15.20
     - 13.35, 14.73
   * - S21 least from 3.1 to 4.8 GHz (dB), for comparison
     - 14.55
     - 11.76
     - 14.98
     - 15.48
   * - Band edges 3 dB below the peak of S21 (GHz)
     - 2.962, 5.774
     - 2.892, 6.584
     - 2.904, 6.651
     - 3.007, 4.914
   * - Group delay from 3.1 to 4.8 GHz, least and greatest (ps)
     - 115.6, 280.3
     - 119.4, 278.9
     - 116.7, 274.5
     - 111.8, 282.8

At ss_hot the WLAN band sees as much gain as the UWB band's least. A receiver
that must reject 5 GHz WLAN needs its own filter ahead of the mixer. The group
delay varies by 158 to 171 ps across the band over the corners, less than one
period (253 ps) of the band's centre frequency of 3.95 GHz.

Curves
------

S21 and S11 across the band at the trim pick, at every corner:

.. image:: plots/s_parameters.png

S21 from 1 to 12 GHz at the trim pick, with the 5 GHz WLAN band shaded:

.. image:: plots/s21_wideband.png

Noise figure across the band, source noise at 290 K:

.. image:: plots/noise_figure.png

S21 of the model against the extracted core:

.. image:: plots/model_agreement.png

Output spectrum of the model at tt, two tones of -40 dBm at 4.00 and 4.01 GHz:

.. image:: plots/model_two_tone.png

``make plots`` draws these from the last sign-off run (matplotlib and scikit-rf),
and ``make layout-plot`` draws the layout.

Behavioural model
-----------------

model/initra_lna.va is a differential Verilog-A model of the amplifier with the
pins rf_inp, rf_inn, rf_outp and rf_outn. ``make build`` compiles it with OpenVAF
into build/model/initra_lna.osdi. Load that file in ngspice with ``osdi`` in your
start-up file, then instantiate the model. The card below is the one fitted at tt
in the sign-off run:

::

    .model lna initra_lna g_in=9.566m c_in=241.5f l_in=7.112n a_0=42.00 f_l=3.364g q_l=1.988
    + f_h=7.012g q_h=1.621 v_ip3=0.1610 r_out=154.3 c_out=45.00f e_n=0.7319n i_n=0
    Nlna rf_inp rf_inn rf_outp rf_outn lna

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Parameter
     - Unit
     - Meaning
   * - g_in, c_in, l_in
     - S, F, H
     - Input conductance, capacitance and shunt inductance between rf_inp and
       rf_inn
   * - a_0
     -
     - Open-circuit voltage gain from the sensed input at both tank peaks. The
       output is inverted, as the amplifier's is.
   * - f_l, q_l
     - Hz
     - Low tank, fitted to the first stage (d1 against the input)
   * - f_h, q_h
     - Hz
     - High tank, fitted to the second stage (d2 against d1)
   * - v_ip3
     - V
     - Peak amplitude of one tone at the sensed input at the IIP3. The
       transconductance is (v_ip3/2) tanh(2 v / v_ip3), whose cubic term is
       -(4/3) v^3 / v_ip3^2 and which saturates at v_ip3/2.
   * - r_out, c_out
     - ohm, F
     - Differential output resistance and capacitance
   * - e_n, i_n
     - V/rtHz, A/rtHz
     - Input-referred white noise voltage and current
   * - r_cm
     - ohm
     - Common-mode resistance of each pin to ground (1 Mohm), for the DC
       operating point

The model bench (benches/model.tcl) fits the parameters at each corner from its
own transistor runs at the trim pick: the input from S11, the output from S22, each
tank from its own stage, a_0 from the mean of S21 in dB, the noise from the noise
figure across the band, and v_ip3 from two tones at 4.00 and 4.08 GHz at -42 and
-32 dBm, whose IM3 must rise 3 dB a dB. The fitted values at each corner are in
doc/datasheet_figures.rst.

Use the model within these limits:

- Its IIP3 holds at 4.0 GHz. The transistors' distortion arises mostly behind the
  first tank, so their IIP3 changes across the band in a way that one memoryless
  term before the tanks does not follow. doc/model_sweeps.rst, included at the
  end, gives the model's own IIP3 and 1 dB compression across the band and its
  two-tone spectrum (``make model-sweeps``). Its last run finished at every
  corner without a failure. The model's IIP3 lies 8.9 dB above its 1 dB
  compression point, so at tt the model compresses by 1 dB at about -18.0 dBm at 4.0 GHz.
- Its S21 follows the transistors' within 0.15 dB at 4 GHz and within 0.64 dB
  across the band. Its input conductance is one constant, while the transistors'
  rises from 8.3 to 11.0 mS across the band, so the model's S11 is about 6 dB
  better than the transistors' at 3.1 GHz and 2 dB worse at 4.8 GHz.
- Its noise is white, so its noise figure is flat where the transistors' rises
  towards the band edges.
- Every pin sits at 0 V DC, held by 1 Mohm. Use the model AC-coupled.
- It covers the on state only. It has no en pin, no standby and no wake, so
  simulate a duty-cycled receiver's wake with the transistors.

.. include:: datasheet_figures.rst

.. include:: model_sweeps.rst
