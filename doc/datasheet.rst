Initra datasheet
================

Initra is a fully differential low-noise amplifier for UWB band group 1 (3.1 to
4.8 GHz) on SKY130. It takes the 100-ohm differential antenna port of an
impulse-radio receiver and drives a 100-ohm differential load beside a mixer input
of 150 fF a side. It gives 11.4 to 15.2 dB of gain (S21, least across the band)
and a noise figure of 3.0 to 4.8 dB over the corners, and it draws 22.5 mW at
the typical corner (1.8 V, 27 C).

Each half has a common-gate input device whose gate is driven from the opposite
input through a coupling capacitor, which boosts the input transconductance by
about 1.8. A common-source stage stacked on it reuses its current, the two stages
are tuned low (f_L) and high (f_H) in the band, and a source follower drives the
output. A 4-bit trim DAC sets the core current, because the input match follows
the input transconductance, and a production procedure picks the code from the
measured S11.

Initra HB, the variant for the HRP UWB channels 5 to 9 (6.24 to 8.24 GHz), has
the same pins and its own section below.

Block diagram
-------------

::

                     Ls to vss        L1, C1 at d1               L2 at d2
    rf_inp/rf_inn --> [CG pair: M1, Cc, Cn] --d1--> [CS pair: M2, Rdeg, Cn2] --d2--> [buffer: M3, M4] --> rf_outp/rf_outn
                           ^ gp/gn                     ^ g2p/g2n                         ^ vb3
                           |                           |                                 |
    iref, trim[3:0] --> [trim DAC] --itrim, ifix--> [bias: replica, 6/7 vdd divider, bleed sinks, feeds]
                             ^ en_buf, en_n                 ^ en

Three blocks are drawn: the core (both pairs, their capacitors and the trim DAC),
the buffer and the bias network. The inductors (Ls, L1, L2) and Rcm are placed
beside them, and the layout section below tells you how the blocks join.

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
     - 0.37 to 0.78 V DC on, 1.06 to 1.49 V 250 ns into standby at the sign-off
       corners, and higher as standby settles and at 85 C and 1.98 V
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

- extracted core, buffer, bias: transistors, with the three drawn blocks (the
  core, the buffer and the bias network) extracted from their layouts with their
  wiring capacitance, and the inductors and Rcm as schematic;
- extracted: one drawn block alone, extracted;
- model: the Verilog-A model, fitted at that corner to the extracted blocks at
  the trim pick.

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
     - 11.36
     - 14.12
     - 15.19
     - extracted core, buffer, bias
   * - S21 ripple across the band (dB)
     - 1.27
     - 1.99
     - 2.77
     - extracted core, buffer, bias
   * - S11, worst across the band (dB)
     - -16.18
     - -15.60
     - -15.05
     - extracted core, buffer, bias
   * - Noise figure, worst across the band (dB)
     - 3.05
     - 3.85
     - 4.83
     - extracted core, buffer, bias
   * - IIP3 at 4.0 GHz (dBm)
     - -10.08
     - -8.97
     - -7.69
     - model
   * - Model S21 at 4.0 GHz against the transistors (dB)
     - 0.10
     - 0.13
     - 0.15
     - model
   * - Power at tt (mW)
     -
     - 22.49
     -
     - extracted core, buffer, bias
   * - Current from vdd in standby (uA)
     - 0.003
     - 0.003
     - 0.011
     - extracted core, buffer, bias
   * - Wake time (ns)
     - 169
     - 192
     - 273
     - extracted core, buffer, bias

The drawn blocks' own rows, each from ``signoff run`` of the block's own
configuration with ``--release``, on the block alone and extracted:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - Limit
     - Typical
     - Worst, where
     - Run
   * - Trim DAC ratio error of the core alone, 20 samples at tt (%)
     - at most 4
     - 1.02 (worst sample)
     - 1.02, tt
     - ``signoff run signoff/initra_core.toml``
   * - Buffer gain, least from 3.1 to 4.8 GHz (dB)
     - at least -13.5
     - -10.53
     - -12.61, ss_hot
     - ``signoff run signoff/initra_buffer.toml``
   * - M2 gate reference against 6/7 of vdd, 20 samples a corner (%)
     - at most 1
     - 0.43 (worst tt sample)
     - 0.44, ss_hot
     - ``signoff run signoff/initra_bias.toml``

The buffer deck drives the buffer through 150 ohm a side at d2's DC level (vdd
less 75 mV), takes vb3 from one 2 by 1 um sink finger as a diode at 50 uA, and
loads it with 100 ohm differential and 150 fF a side. The bias deck draws 50 uA
from itrim and from ifix and holds s2p and s2n at 0.7 V. Without mismatch the M2
gate reference sits 0.03% above 6/7 of vdd at tt.

Extraction of the buffer and the bias network took some margin. Against the
release-four run with only the core extracted, the least S21 at ss_hot fell from
11.76 to 11.36 dB, mu at ss_hot from 1.24 to 1.14 and the transient gain at ss_hot
from 12.36 to 11.93 dB, and NF at ss_hot rose from 4.80 to 4.83 dB. The drawn
follower gate carries less capacitance than the 20 fF that the schematic
estimated, so the second stage peaks about 0.3 GHz higher.

Production trim
---------------

The trim code sets the core current to iref·(8+code)/16 times a fixed ratio, from
0.5 to 1.44 times its value at code 8. To pick it, measure the 2-port
S-parameters at all 16 codes, save one Touchstone file per code as code00.s2p to
code15.s2p in one folder (RI, MA or DB, any frequency unit, 100-ohm reference),
and run:

::

    tclsh scripts/trim.tcl bg1 DIR

The first argument is the variant: bg1 for Initra, hb for Initra HB. It has no
default, and a call without it stops with its usage line, because an HB part
judged over band group 1 would pick code 15 without an error. For each code the
procedure takes the worst S11 over the variant's band (3.1 to 4.8 GHz for bg1),
finds the
least of these 16 values, and picks the lowest code whose worst S11 lies within
0.1 dB of it. It prints ``code = N``, ``s11_worst_db = X`` and ``range_end``,
which is 1 when the pick is code 0 or 15, because the trim range is then used
up. A missing, garbled or short file, or a reference other than 100 ohm, stops it
with a message that names the file, and no code is picked.

The figures hold at the code picked at the temperature and supply where the part
works. A code picked at 27 C and 1.8 V and held to 85 C and 1.62 V takes the noise
figure of slow silicon above the specification's 5.0 dB, so run the procedure at
the temperature and supply of use, and pick again when they change.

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
     - 13 to 14
   * - ss_cold
     - 6
     - 5 to 7
   * - ff_cold
     - 2
     - 2 to 3

Every bench that runs the procedure (sparam, noise, function, standby, wake and
model) picked the same code at each corner of that run. The codes of the mismatch
samples come from the sparam bench. No corner or sample picked code 0 or 15.

Power and size
--------------

The core and bias draw 22.49 mW from vdd and iref at tt (12.47 mA from 1.8 V),
settled, in the function bench of that run. In standby they draw 0.003 to
0.011 uA from vdd (see Power-down). The inductors of each half (Ls 4 nH, L1 13 nH,
L2 4.5 nH, Q of 8 at 4 GHz) and Rcm are placed beside the three drawn blocks.

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 25 25 25 25

   * - Block
     - Size (um)
     - Area (um2)
     - Wiring capacitance (fF)
   * - initra_core
     - 330.8 by 124.9
     - 41,330
     - 2,082
   * - initra_buffer
     - 186.1 by 16.0
     - 2,971
     - 224
   * - initra_bias
     - 113.0 by 91.3
     - 10,318
     - 955

The areas and wiring capacitances are from the LVS and extraction of each block's
own sign-off run. The three blocks take 54,619 um2 before the inductors.

Layout
------

The IP is three drawn blocks, which you place side by side and join at your own
top level, with the six inductors and Rcm beside them. Each block's GDS comes from
its own Magic script (``make layout`` writes build/layout/initra_core.gds,
initra_buffer.gds and initra_bias.gds), and each passes DRC and LVS in its own
sign-off run. Every pin is a label on metal in the block's top cell. The sign-off
simulates the wiring between the blocks and to the inductors as the estimates in
circuit/initra_lna.spice, 20 fF on each RF net and 5 fF on each bias and control
net, so keep your top-level wiring within those.

.. list-table:: Nets between the blocks and to the inductors
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Joins
     - Notes
   * - rf_inp, rf_inn
     - the core's sp and sn, Ls of each half to vss, and the input pads
     - RF. Ls and the pads set the input match, so keep this wiring short and
       symmetric
   * - d1p, d1n
     - the core's d1p and d1n and one end of L1
     - RF, the first tank's node
   * - s2p, s2n
     - the other end of L1, the core's s2p and s2n and the bias network's s2p
       and s2n (the bleed sinks, 2 mA a side)
     - RF and DC. Size it for the 3 mA of each half
   * - d2p, d2n
     - the core's d2p and d2n, the buffer's inp and inn, and L2 to vcm
     - RF, the second tank's node. Wiring here adds to the tank and moves f_H
   * - vcm
     - both L2 and Rcm (5 ohm to vdd)
     - Carries both halves' current, about 6 mA
   * - rf_outp, rf_outn
     - the buffer's outp and outn and the output pads
     - 3 mA a side of DC with the signal
   * - gp, gn, g2p, g2n
     - the bias network's gate feeds and the core's M1 and M2 gates
     - 52 kohm feeds, no current. Keep them away from the RF nets
   * - itrim, ifix
     - the core's trim DAC outputs and the bias network's PMOS flips
     - 50 uA each at code 8
   * - vb3
     - the bias network's vb3 and the buffer's vb3
     - Sets 6 mA of follower sinks, no current in the wire
   * - en_buf, en_n
     - the bias network's en buffer and the core's en and en_n
     - 1.8 V logic
   * - en
     - the en pin and the bias network's en
     - 1.8 V logic

Each pin lies where the tables below give it, in um from the centre of the
block's outline as drawn, with the metal that carries its label.

.. list-table:: initra_core, 330.8 by 124.9 um, outline from (-168.4, -47.3) to (162.4, 77.6)
   :header-rows: 1
   :widths: 30 20 50

   * - Pins
     - Metal
     - Place
   * - sp, sn
     - metal3, metal4
     - (21.0, 29.3) and (-4.1, 29.2), at the M1 row in the middle
   * - gp, gn
     - metal3, metal4
     - (0, 29.6) and (13.5, 29.2), beside sp and sn
   * - d1p, d1n
     - metal4, metal3
     - (0, 40.0) and (10.0, 37.5), above the M1 row
   * - s2p, s2n
     - metal4
     - (-40.0, 60.8) and (40.0, 60.8), at the M2 wells
   * - g2p, g2n
     - metal4
     - (-5.6, 65.5) and (5.6, 65.5)
   * - d2p, d2n
     - metal2
     - (-6.0, 72.6) and (6.0, 72.6), at the top edge
   * - iref, trim3 to trim0, en, en_n, itrim, ifix, vdd, vss
     - metal3
     - along the bottom left, x from -168 to -59 um and y from -40 to -27 um,
       at the trim DAC

.. list-table:: initra_buffer, 186.1 by 16.0 um, outline from (-93.1, -4.0) to (93.1, 12.0)
   :header-rows: 1
   :widths: 30 20 50

   * - Pins
     - Metal
     - Place
   * - inp, inn
     - metal1
     - (-91.7, 5.8) and (91.7, 5.8), at the left and right ends, on the far
       side of each gate resistor
   * - outp, outn
     - metal3
     - (-92.8, 3.2) at the left edge and (92.8, -3.2) at the right edge
   * - vb3
     - metal3
     - (0, 10.2), at the top in the middle
   * - vdd
     - metal2
     - the rail along the top, labelled at (2.0, 8.6)
   * - vss
     - metal3
     - the strip over the sink row, labelled at (-5.0, 0)

.. list-table:: initra_bias, 113.0 by 91.3 um, outline from (-56.5, -77.7) to (56.5, 13.6)
   :header-rows: 1
   :widths: 30 20 50

   * - Pins
     - Metal
     - Place
   * - vdd
     - metal2
     - (0, 13.2), at the top edge
   * - en, en_n, en_buf
     - metal3
     - (0, 11.5), (0, 12.2) and (5.0, 8.2), at the top in the middle
   * - itrim, ifix
     - metal2
     - (-47.3, 5.9) and (47.3, 5.9), at the two ends of the PMOS flips
   * - gp, g2p
     - metal1
     - (-55.2, -43.0) and (-55.2, -45.5), at the left edge
   * - gn, g2n
     - metal1
     - (55.2, -43.0) and (55.2, -45.5), at the right edge
   * - s2p, s2n, vss
     - metal2, metal2, metal3
     - s2p at (-53.9, -35.1) on the left edge, s2n at (53.9, -40.9) on the
       right edge, vss at (-53.9, -38.0) on the left edge
   * - vb3
     - metal4
     - (25.0, -20.0), over the middle of the block

The buffer is long and thin because its 120 sink fingers lie in one row, so place
it with its ends toward the output pads, inp and outp on the side of the p half.
Place the bias network with its left edge toward the core's p half, so that gp,
g2p and s2p leave toward it.

.. image:: plots/initra_core_layout.png

.. image:: plots/initra_buffer_layout.png

.. image:: plots/initra_bias_layout.png

Power-down
----------

Pin en switches the amplifier between on (en high) and standby (en low). A
duty-cycled receiver holds en low between its listening windows and raises it
a wake time before each window opens. en is a 1.8 V CMOS input into an
inverter of the bias network, which also drives the standby switches, so the
pin needs no buffer of its own. Keep the trim pins through standby at the code
picked at the temperature and supply of use.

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
the sign-off run ``signoff run signoff/initra.toml --release``, with the three
blocks extracted, at each corner's trim pick. The current in standby is the mean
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
     - 0.0035
     - 0.0109
     - 0.0033
     - 0.0027
   * - Current from vdd with en high (mA)
     - 12.46
     - 11.91
     - 10.93
     - 12.54
   * - Wake time (ns, at most 1000)
     - 192
     - 273
     - 266
     - 169
   * - Gain at 4.0 GHz before standby and 1 us after the wake (dB)
     - 14.57, 14.57
     - 11.32, 11.31
     - 14.67, 14.67
     - 16.20, 16.19
   * - Output DC level with en high (V)
     - 0.557
     - 0.365
     - 0.380
     - 0.781
   * - Output DC level in standby (V)
     - 1.369
     - 1.236
     - 1.059
     - 1.492
   * - iref pin, on and in standby (V)
     - 0.927
     - 0.952
     - 0.994
     - 0.909
   * - Supply current, peak at the wake over 1 ns windows (mA)
     - 12.49
     - 11.93
     - 10.95
     - 12.54
   * - Supply current at the wake, overshoot of its settled value (%)
     - 0.15
     - 0.19
     - 0.14
     - 0.01
   * - M1 current at the wake, overshoot (%)
     - 0.71
     - 1.02
     - 0.74
     - 0.02
   * - M1 gate reference vg1 at the wake, overshoot (%)
     - 1.31
     - 1.33
     - 1.01
     - 0.29

Use the figures this way:

- Standby current. The amplifier draws nanoamps from vdd in standby at the
  sign-off corners. At ff, 85 C and 1.62 V (the crossing ff_hot_low, doc/crossings.rst)
  it draws 0.22 uA, the most of the corners run.
- Wake time. Raise en at least 280 ns before the listening window opens. The
  supply current comes back without overshoot of note (at most 0.19% over its
  settled value), so the supply needs no more headroom at the wake than in the
  on state. The plot below shows the output's envelope through the wake at
  every corner.
- Output level. In standby the follower sinks are off and the outputs rise to
  1.06 to 1.49 V 250 ns into standby at the sign-off corners, and higher as
  standby settles and at 85 C and 1.98 V, against 0.37 to 0.78 V on. A
  DC-coupled mixer input sees that step at each wake and each standby entry;
  couple it through capacitors where the mixer cannot take it.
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

The second stage peaks at 6.65 to 7.0 GHz, so the passband reaches into the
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
     - 6.51
     - 3.86
     - 7.05
     - 8.01
   * - S21 from 5.15 to 5.85 GHz, least and greatest (dB)
     - 13.08, 13.75
     - 11.34, 11.38
     - 14.68, 14.72
     - 13.18, 14.46
   * - S21 least from 3.1 to 4.8 GHz (dB), for comparison
     - 14.12
     - 11.36
     - 14.72
     - 15.19
   * - Band edges 3 dB below the peak of S21 (GHz)
     - 2.950, 5.818
     - 2.879, 6.831
     - 2.890, 6.915
     - 2.998, 4.905
   * - Group delay from 3.1 to 4.8 GHz, least and greatest (ps)
     - 109.5, 278.8
     - 110.6, 278.2
     - 108.3, 273.8
     - 108.2, 280.8

At ss_hot the WLAN band sees as much gain as the UWB band's least. A receiver
that must reject 5 GHz WLAN needs its own filter ahead of the mixer. The group
delay varies by 166 to 173 ps across the band over the corners, less than one
period (253 ps) of the band's centre frequency of 3.95 GHz.

Curves
------

S21 and S11 across the band at the trim pick, at every corner:

.. image:: plots/s_parameters.png

S21 from 1 to 12 GHz at the trim pick, with the 5 GHz WLAN band shaded:

.. image:: plots/s21_wideband.png

Noise figure across the band, source noise at 290 K:

.. image:: plots/noise_figure.png

S21 of the model against the extracted blocks:

.. image:: plots/model_agreement.png

Output spectrum of the model at tt, two tones of -40 dBm at 4.00 and 4.01 GHz:

.. image:: plots/model_two_tone.png

``make plots`` draws these from the last sign-off run (matplotlib and scikit-rf),
and ``make layout-plot`` draws the layouts.

Initra HB
---------

Initra HB is the variant for the HRP UWB channels 5 to 9 (6.24 to 8.24 GHz). It
has the pins, the pin levels and the operating conditions of Initra, and you
instantiate ``initra_hb_lna`` in place of ``initra_lna``. It shares the drawn
buffer, the drawn bias network and the trim DAC, and has its own pairs and its own
inductors (Ls 1.3 nH, L1 3.0 nH, L2 2.0 nH, Q of 8 at 7.2 GHz). Its core is not
drawn yet, so its figures come from its schematic core with the wiring capacitance
of the extracted band-group-1 core, and from the extracted buffer and bias
network. The full section for the variant comes with its drawn core.

It gives 11.1 to 15.9 dB of S21 (least across the band) with at most 2.84 dB of
ripple and S11 under -16.3 dB over the corners, and draws 21.7 mW at tt. Its
noise figure is 3.4 to 4.5 dB at tt, ss_cold and ff_cold, but 5.58 dB at ss_hot
and 8.24 GHz, which misses the specification's 5.0 dB. That row stays open. These
figures are from the four sign-off corners. At 85 C and 1.62 V the noise figure
also exceeds 5.0 dB on typical and fast silicon, and at -40 C and 1.98 V the
ripple of slow silicon exceeds 3 dB. Each row at each corner is in the table
"Initra HB, channels 5 to 9" at the end of this datasheet, from
``signoff run signoff/initra_hb.toml``.

Trim an HB part over its own band:

::

    tclsh scripts/trim.tcl hb DIR

.. list-table:: Initra HB codes picked in the sign-off run
   :header-rows: 1

   * - Corner
     - Code
     - Codes of the mismatch samples
   * - tt
     - 6
     - 7 to 8
   * - ss_hot
     - 10
     - 10 to 11
   * - ss_cold
     - 4
     - 4 to 5
   * - ff_cold
     - 2
     - 2 to 3

S21 and S11 across the band at the trim pick, at every corner:

.. image:: plots/hb_s_parameters.png

Noise figure across the band, source noise at 290 K:

.. image:: plots/hb_noise_figure.png

The Verilog-A model is fitted to Initra HB at 7.2 GHz by the same bench, and its
IIP3 there is -8.9 to -11.1 dBm over the corners (-11.13 dBm at ss_cold) against
the specification's -12 dBm. The transistors' two-tone figures at 7.18 and 7.22
GHz are in the README.

Behavioural model
-----------------

model/initra_lna.va is a differential Verilog-A model of the amplifier with the
pins rf_inp, rf_inn, rf_outp and rf_outn. ``make build`` compiles it with OpenVAF
into build/model/initra_lna.osdi. Load that file in ngspice with ``osdi`` in your
start-up file, then instantiate the model. The card below is the one fitted at tt
in the sign-off run:

::

    .model lna initra_lna g_in=9.549m c_in=239.5f l_in=7.170n a_0=47.48 f_l=3.358g q_l=1.981
    + f_h=7.562g q_h=1.706 v_ip3=0.1621 r_out=154.2 c_out=72.29f e_n=0.7356n i_n=0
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
  compression point, so at tt the model compresses by 1 dB at about -17.9 dBm at 4.0 GHz.
- Its S21 follows the transistors' within 0.15 dB at 4 GHz and within 0.63 dB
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
