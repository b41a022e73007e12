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
     - 0.5 to 1.1 V DC over the corners
     - Source-follower outputs into 100 ohm differential and the mixer input
   * - trim3 to trim0
     - input
     - 1.8 V CMOS, static
     - Bias trim code, trim3 is the MSB
   * - iref
     - input
     - about 0.7 V
     - Reference current, 50 uA sourced into the pin
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Single supply
   * - vss
     - ground
     - 0 V
     - Ground and substrate

Do not force current into iref before vdd is up. The DAC's cascodes take their
bias from vdd, and the pin has no clamp.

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
     - 11.75
     - 14.57
     - 15.50
     - extracted core
   * - S21 ripple across the band (dB)
     - 1.23
     - 1.88
     - 2.75
     - extracted core
   * - S11, worst across the band (dB)
     - -16.12
     - -15.52
     - -15.00
     - extracted core
   * - Noise figure, worst across the band (dB)
     - 3.03
     - 3.83
     - 4.79
     - extracted core
   * - IIP3 at 4.0 GHz (dBm)
     - -10.14
     - -8.99
     - -7.75
     - model
   * - Model S21 at 4.0 GHz against the transistors (dB)
     - 0.10
     - 0.13
     - 0.15
     - model
   * - Power at tt (mW)
     - 
     - 22.72
     - 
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
     - 13
   * - ss_cold
     - 6
     - 5 to 7
   * - ff_cold
     - 2
     - 2 to 3

Power and size
--------------

The core and bias draw 22.72 mW from vdd and iref at tt (12.6 mA from 1.8 V),
settled, in the function bench. The drawn core is 330.8 by 132.7 um. The three
inductors of each half (Ls 4 nH, L1 13 nH, L2 4.5 nH, Q of 8 at 4 GHz), the buffer
and the bias network are placed outside the core.

.. image:: plots/initra_core_layout.png

Curves
------

S21 and S11 across the band at the trim pick, at every corner:

.. image:: plots/s_parameters.png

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

    .model lna initra_lna g_in=9.583m c_in=242.5f l_in=7.097n a_0=42.04 f_l=3.364g q_l=1.985
    + f_h=7.012g q_h=1.620 v_ip3=0.1614 r_out=154.0 c_out=45.18f e_n=0.7302n i_n=0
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
  compression point, so at tt the model compresses by 1 dB at about -17.9 dBm.
- Its S21 follows the transistors' within 0.15 dB at 4 GHz and within 0.64 dB
  across the band. Its input conductance is one constant, while the transistors'
  rises from 8.3 to 11.0 mS across the band, so the model's S11 is about 6 dB
  better than the transistors' at 3.1 GHz and 2 dB worse at 4.8 GHz.
- Its noise is white, so its noise figure is flat where the transistors' rises
  towards the band edges.
- Every pin sits at 0 V DC, held by 1 Mohm. Use the model AC-coupled.

.. include:: datasheet_figures.rst

.. include:: model_sweeps.rst
