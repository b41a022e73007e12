Design notes
============

Each note is a failure met while the first cut was designed, with its cause and
its fix. Figures come from plain ngspice runs of the blocks at the corner named,
unless a bench is named.

First tank peaked by the second stage
-------------------------------------

With L2 at 8 nH and no neutralisation of M2, S21 at tt peaked at 3.5 GHz and
fell 9 dB by 4.8 GHz (ripple 9.5 dB). Below f_H the L2 tank is inductive, so
Cgd2 feeds a negative conductance back to d1 and lifts the first stage at the
low end. Cross-coupled Cn2 of 19 fF from each d2 to the opposite M2 gate cancels
Cgd2 in the differential mode and brought the ripple under 3 dB. At 34 fF the
pair was over-neutralised and the first stage peaked at 5 GHz instead.

Second tank resonated above the band
------------------------------------

L2 of 3 nH, from the plan, resonated above 7 GHz, because the capacitance at d2
is about 0.1 pF rather than the planned 0.35 pF (the follower's input is mostly
bootstrapped). L2 is 5 nH, and a 1.1 kohm resistor across d2p and d2n sets the
loaded Q without carrying DC.

Boost below 1.7 with the planned Cc
-----------------------------------

Cc of 300 fF gave a boost of 1.61 to 1.66 across the band, because the 50 um
input device has about 40 fF of gate load against the plan's 27 fF. Cc of
400 fF gives 1.71 at 4 GHz and tt.

Gain far above the budget
-------------------------

With the real follower, which loses 6.4 dB instead of the budgeted 7 dB and
barely rolls off, S21 reached 25.6 to 28.7 dB at tt. Such gain costs linearity
at the output. De-Q resistors on both tanks bring S21 to 22.5 to 23.9 dB with a
ripple of 1.4 dB, and leave the noise figure at 2.7 to 3.0 dB at tt (sparam and
noise benches).

Noise figure at ss_hot and 4.8 GHz
----------------------------------

With a 100 fF tank MIM at d1, NF at ss_hot reached 5.02 dB at 4.8 GHz. A 63 fF
MIM moves f_L up and keeps the first stage's gain at the top of the band, and a
larger first-tank de-Q resistor (4.8 kohm) lowers its noise. The noise bench
gives 3.5 to 4.2 dB at ss_hot.

PMOS flips without compliance for the DAC
-----------------------------------------

With pfet_01v8 of W/L 8 as the flips of itrim and ifix, the DAC output sat at
0.29 V at tt, below its 0.3 V compliance, because the standard PMOS needs 1.5 V
of source-gate voltage at 72 uA. At ss_cold it would have been 50 mV.
pfet_01v8_lvt of W/L 20 puts the outputs at 0.98 V at tt and 0.65 V at ss_cold.

Pole-zero analysis of the whole amplifier
-----------------------------------------

ngspice's .pz on the whole amplifier at tt returned 169 poles, 85 of them in the
right half plane, some at exactly 1e8 rad/s, on a circuit whose transients settle.
The analysis is not usable at this size. The stability bench reads the
common-mode poles from the common-mode step response by a matrix-pencil fit
instead (scripts/cm_poles.py, with its tests in tests/test_cm_poles.py).

Reference current before the supply
-----------------------------------

A transient at ss_cold with the 50 uA reference present from time zero and the
supply ramped over 200 ns stopped with "timestep too small" at 190 ns. Until the
supply is up the DAC's cascode bias is off, so the iref pin charged its 1 pF to
50 V through the 1 Mohm beside it, and it collapsed as the cascodes turned on.
A real reference source has no such compliance. The benches ramp the reference
current with the supply.

Kit read without HSPICE compatibility mode
------------------------------------------

The netlist check first loaded the kit in ngspice's default mode and found the
top level drawing 13.0 mA at tt, against 10.3 mA in the benches, with M1 at
3.9 mA. The kit's models need ngspice's HSPICE compatibility mode
(``set ngbehavior=hsa``), which signoff sets for every bench. The netlist check and
the mismatch test now write the same start-up file before they load the kit.

One-finger replica off at the slow and fast corners
---------------------------------------------------

With a one-finger replica (K = 50), M1 ran at 1.129 times 50 replica currents at
ss_hot and 0.911 times at ff_cold (function bench), although the replica's Vgs
matched M1's within 2 mV. The kit's wrapper shifts a device's threshold by a
function of its total width, so a 1 um device and a 50 um device of the same
finger width differ at every corner but tt. The replica is now five fingers of
M1 and of M2, at five times itrim (K = 10), and M1 stays at 2.46 to 2.59 mA over
the corners at code 8. The M2 gate reference uses five M2 fingers for the same
reason.

Headroom at ss_hot and code 15
------------------------------

In release one, M1 kept 0.107 V above Vdsat and the PMOS feed of the M2 gate
reference 0.091 V at ss_hot and code 15, against the plan's 0.15 V. Release two
takes the M2 gate from a 6/7 divider of vdd, so the feed is gone, and runs M1 at
about 1.1 mA at code 8. ``make headroom`` now gives M1 0.202 V at ss_hot and code
15, and M2 at least 0.83 V at every corner and code, on the extracted core (its
release-four run).

Function bench measured before the bias settled
-----------------------------------------------

At ss_hot the function bench first gave M1 at 1.134 times its replica, against
1.055 from an operating point. The tone started 200 ns after the supply ramp,
but at ss_hot the DAC's output comes up only about 280 ns into the run, and the
52 kohm gate feeds follow it with a time constant near 55 ns, so M1 was still
settling (2.79 mA at 420 ns, 2.59 mA from 600 ns on). The tone now starts at
600 ns, and the bench gives 1.053 at ss_hot.

Bench files lost in a folder with capitals
------------------------------------------

In a clone under a folder whose name held capitals, the sparam and stability
benches failed with no Touchstone file. ngspice lowercases the path that
``wrs2p`` is given, so the file went to a folder that does not exist. The benches
now run ngspice in their own folder and name every file that it writes by its
bare name.

Release two
-----------

The notes below were met while the linearity and the match were reworked on the
schematic. Unless a bench is named, the figures come from plain ngspice runs of the
whole amplifier at the trim pick, with the sparam, noise and two-tone methods of the
benches.

Follower sized for gm rather than for overdrive
-----------------------------------------------

The release-one follower (80 um at 2.2 mA) gave -52.8 dBc of IM3 at the output at
tt, about -17.6 dBm referred to the input. Tying its body to its source made no
difference (-52.3 dBc), so body effect was not the cause, and 1.5 times the current
gained 6 dB. The follower swings a sixth of its current into 50 ohm, and at 27 uA/um
its gm moves with that current. A follower of 20 to 30 um at 3 mA runs at a high
overdrive where gm barely changes, and gave 8 to 10 dB more IIP3 for about 3 dB less
gain. The follower is now nine 2.5 um fingers at 3 mA.

CS stage nonlinearity at the gate, not at the drain
---------------------------------------------------

Taking gain out at d2 with a smaller Rq2 (400 ohm instead of 1.1 kohm) left IM3 at
d2 at -68 dBc, so the CS stage's distortion comes from M2's gm over the gate swing,
not from its drain. Degeneration did help: 30 ohm moved IM3 at d2 from -68 to
-75 dBc at tt. At the current that the match allows, M2 ran near 19 uA/um, below
the point where its gm3 changes sign, and its noise term rose to 0.77 at ss_hot
and 4.8 GHz.

M2 noise and linearity with the match's current
------------------------------------------------

Once the core current was cut to centre the match (below), NF at ss_hot and
4.8 GHz reached 5.04 dB, with M2 contributing 0.77 of the noise factor, because
M2 carries the M1 current. A bleed sink of 2 mA from each s2 to vss, mirrored from
the buffer reference, raises M2's current without touching M1's. Its noise current
goes mostly into C2, and the noise bench lists it at 0.003. A smaller C1 with a
larger L1 (41 fF and 13 nH instead of 63 fF and 12 nH) keeps f_L and raises Z1 at
4.8 GHz, where the M2 term peaks. Together they brought NF at ss_hot to 4.59 dB
(noise bench).

Degeneration against ripple and noise
-------------------------------------

30 ohm of M2 degeneration raised the S21 ripple at ff_cold to 3.0 dB and added
0.09 to the noise factor at ss_hot. 20 ohm keeps the ripple at 2.79 dB and the
term at 0.06, and the bleed sink provides the rest of the CS stage's linearity.

Longer input devices
--------------------

A longer M1 was tried for more output resistance and a flatter Re(Zin). At
0.25 um and 0.35 um, NF at ss_hot rose to 6.2 and 7.2 dB, because the larger gate
capacitance lowers the boost and moves the match. M1 stays at 0.15 um.

Trim pinned at code 0
---------------------

In release one the worst-case S11 fell monotonically as the core current fell,
because the match wanted about half of the current that code 8 gave. The replica
ratio now sets M1 at about 1.1 mA at code 8, and Ls of 4 nH puts the input
resonance near the centre of the band. On the extracted core the sparam bench
picks code 8 at tt, 13 at ss_hot, 6 at ss_cold and 2 at ff_cold.

A mismatch sample at the end of the trim range
----------------------------------------------

With a five-finger replica, the sparam bench's five mismatch samples at ff_cold
picked codes 0 to 4, and the picks had a spread near 1.7 codes at every corner.
The replica's mismatch moves the core current by about 8%, more than one code,
and the flat bottom of the S11 curve turns that into a shift of the pick. A
ten-finger replica (1/5) halves the spread, and on the extracted core the samples
pick 2 to 3 at ff_cold and 13 at ss_hot.

M2 gate feed out of saturation
------------------------------

With the bleed sink, M2's Vgs rose, and the PMOS feed of the M2 gate reference kept
only 0.017 V above Vdsat at ss_hot (sparam bench). M2 itself kept 0.8 V. The gate
now comes from a divider of seven equal res_high_po units, 6/7 of vdd, which needs
no saturation margin and tracks the supply, so s2 rises where vdd does.

Two-tone start-up tail
----------------------

Switched on at full amplitude, the two tones left a slow differential tail at d1
(38 uV at 10 ns, halving every 5 ns) that leaked into the IM3 bins and moved IM3 at
d1 by 0.4 dB between a 10 ns and a 20 ns settle. The linearity bench ramps the tones
in over 5 ns.

Runs outside signoff without its start-up file
----------------------------------------------

A linearity deck run by hand without signoff's start-up file (``set
ngbehavior=hsa``) gave node amplitudes 0.4 to 0.7 dB off and IM3 at d1 of -85.8
instead of -78.9 dBc. Every deck run outside signoff writes that file first, as the
netlist check and the tests do.

Model-check log at the root
---------------------------

ngspice writes bsim4v5.out where it runs, and the netlist check ran it from the
project root. The check and the mismatch test now run ngspice in their build
folders (DR-16).

The drawn core
--------------

The notes below were met while the core was drawn and put back into the benches.

Generator devices drawn empty
-----------------------------

A helper procedure of the layout script named ``snap`` replaced Magic's own
command of that name, so every generated device came out empty. The script's
procedures now use names that Magic does not have (Magic also has ``drop`` and
``route``).

Substrate taps on the gates
---------------------------

Tcl's integer division made w/2 zero for a 1 um finger, which put M1's tap rows
onto its gate contacts. Every halving in the script divides by 2.0.

Metal3 beside the capacitors
----------------------------

The kit keeps unrelated metal3 1.34 um from a MIM plate, and via stacks that only
pass through metal3 left landings of 0.16 um2, under the 0.24 um2 minimum area. Pads
and tracks keep 1.6 um from the plates, and such landings are widened to
0.5 by 0.5 um.

Wiring capacitance of the first routing
---------------------------------------

With the core first drawn, every RF net ran through one shared track channel, and
the drain and source straps of M1 and M2 ran beside each other. Extracted, d1
carried 88 fF (41 fF of it to sp) and d2 111 fF (53 fF to M2's source), against the
20 fF a net that the schematic estimated. The amplifier lost about 5 dB of gain, and
NF at ss_hot reached 6.6 dB (sparam and noise benches on the extracted core). Each
pair now has its drains strapped to one side and its sources to the other, every
RF net runs point to point to the capacitors placed beside its devices, and only
the supplies run in a channel. d1 now carries 22 fF and d2 17 fF.

First tank retuned from the extracted core
------------------------------------------

Even with the short routing, f_L fell from 3.35 to 3.1 GHz on the extracted core,
because the wiring, the gate-drain overlap of the straps and M2's gate path add
about 33 fF to d1, and NF at ss_hot was 5.67 dB. C1 went from a 4.5 um to a 2 um
MIM (44 to 10 fF). The S21 ripple at ff_cold was then 3.6 dB, with the first stage
peaking at 3.5 GHz, so Rq1 went from 3.8 to 2.7 kohm and L2 from 5 to 4.5 nH. On the
extracted core NF at ss_hot is 4.79 dB and the ripple at ff_cold 2.75 dB. The trim
picks moved down by two codes, and a replica ratio of 4.5 instead of 4.75 put them
back.

Bench run times
---------------

CPU time of one run at tt, from ``/usr/bin/time`` on ``signoff sim`` with no
mismatch samples, on the schematic core while other simulations shared the
machine: sparam 6 s, noise 6 s, dac 4 s, headroom 16 s, stability 123 s, linearity
115 s and function 298 s. The function bench is over the 180 s that the plan
allows, because its transient runs 620 ns at a 4 ps step so that the bias settles
at ss_hot before the tone. Letting the step grow during the power-up did not save
time (328 s). The linearity bench took 38 to 42 s on an idle machine, within its
60 s. A whole ``signoff run signoff/initra.toml`` took 7.3 minutes on 8 cores.
In release three the model bench took 124 s of CPU at tt on the extracted core
(``signoff sim``, other simulations sharing the machine), within its 180 s, and the
whole ``signoff run signoff/initra.toml --release`` took 9.0 minutes, its model
fault check 2 of them.

Release three
-------------

The notes below were met while the Verilog-A model, its fit and its bench were
built. Model figures are from the model bench (``signoff sim signoff/initra.toml
model --corner CORNER``) on the extracted core.

Voltage noise left out of the compiled model
--------------------------------------------

With the input noise current written first and the sensed-input branch between
the two noise contributions, OpenVAF compiled the model without its voltage
noise source. ngspice listed only the current noise, and a model with e_n of
1 nV/rtHz and no current noise gave a noise figure of 0 dB. Written together,
with the voltage noise first, both sources are listed, and the noise figure of a
matched model with 1 nV/rtHz and 10 pA/rtHz is 6.15 dB, as the formula gives.
Test model-2.3 compares the compiled noise factor with the fit's formula.

Unknown model parameters ignored
--------------------------------

ngspice reads a model card with a parameter that the OSDI model does not have,
warns "unrecognized parameter - ignored", and simulates with the default. A
misspelt card would have run with a default gain or IIP3. The bench fixture now
fails a run on that warning (test model-1.4).

Output capacitance in the fit's S21
-----------------------------------

The fit first put c_out inside a Thevenin source of a_0 times the tank voltage,
while the model drives a Norton current into r_out and c_out in parallel. With
r_out of 150 ohm and c_out of 45 fF, the compiled model's S21 was 1.5% lower and
8 to 11 degrees behind the fit's formula across the band (test model-2.1). The
fit now uses the Norton form, and the two agree within 6e-5.

High tank fitted to the rest of S21
-----------------------------------

To make the model's S21 follow the transistors' across the band, the high tank
and a_0 were fitted to what S21 leaves after the input, the low tank and the
output. That rest rose from 14.4 to 24.1 across the band at tt, and the resonator
fit found no resonance in it at tt or ff_cold. The difference lies at the input, not in the later stages. The
transistors' input conductance rises from 8.3 to 11.0 mS across the band, while
the model has one constant g_in (9.6 mS at tt). At tt the input port voltage
(``|1 + S11|``) of the transistors is 0.51 dB above the model's at 3.1 GHz and 0.52 dB
below it at 4.8 GHz, which is nearly all of the S21 difference there (0.56 and
-0.59 dB). Each tank is now fitted to its own stage (d1 against the input, d2
against d1) and a_0 to the mean of S21 in dB. The model's S21 is within 0.10 to 0.15 dB of the transistors' at 4 GHz and within
0.53 to 0.64 dB across the band.

Start-up tail in a short two-tone window
----------------------------------------

The model bench's two tones at 4.00 and 4.08 GHz were first read over 12.5 ns from
5 ns after the ramp. At tt and -45 dBm that gave IIP3 of -8.55 dBm, against -9.00 dBm
from a 25 ns window at 4.00 and 4.04 GHz, while at -35 dBm the two spacings agreed
within 0.07 dB. The weak IM3 of the lower power picked up the start-up tail at d1.
The first window now starts 10 ns after the ramp, at -42 dBm, and gives -8.95 dBm.
A 2 ps step, tried to save time instead, moved IIP3 at -45 dBm by 0.44 dB.

Compiled model replaced during a sweep
--------------------------------------

The compile rule deletes build/model/initra_lna.osdi before OpenVAF writes it, so a
rebuild while ``make model-sweeps`` ran made eight of its runs fail with "Error
opening osdi lib". The sweep script now loads its own copy of the compiled model.


Release four
------------

The notes below were met while the power-down pin, its switches and the standby
and wake benches were built.

Flips leaking with their copies clamped
---------------------------------------

With en low, vg1 and vb3 are clamped to vss and the flips' gates are held at their
sources, so the whole supply sat across XMP2 and XMP5. Their lvt leakage gave
0.85 uA at ff_hot_low and 1.0 uA at ff, 85 C and 1.98 V in a standby transient on
the schematic, against at most 28 nA at the four sign-off corners. Three fixes were
tried:

- A standard pfet in each copy's drain cut the leakage to 0.09 uA, but at code 15
  it dropped 0.27 to 0.36 V and pushed XMP2 out of saturation. M1 then ran 10% low
  at ss_cold.
- Standard-Vt flips put itrim at 0.37 V at ss_cold and code 15, below the DAC
  cascodes' compliance.
- A header shared by the diodes and their copies leaves the flips' source to
  float. With the gates tied to that source, standby drew 0.09 uA at ff_hot_low,
  but the gates floated with it and lagged. After 250 ns of standby at ss_hot
  itrim sat at 0.42 V under a source of 0.66 V, so the copies would have started
  the wake 1.2 V on. With the gates held at vdd, the source floats below vdd (by
  60 mV at ff and 85 C, by about 0.2 V after 250 ns at the slow corners), the
  copies turn off harder, and the wake starts with them off.

The header is an hvt pfet of W/L 2400, because a standard header of that width
leaked more itself. It drops 2.4 to 6.6 mV at codes 0 and 15 (headroom bench),
enters no ratio, and standby draws 0.25 uA at ff_hot_low on the extracted core
(standby bench at the crossing) and 0.30 uA at ff, 85 C and 1.98 V on the
schematic.

Step control blind to the tone
------------------------------

A wake run with the step left to the truncation-error control (a 1 ns maximum) read
the gain before standby as -71 dB. A -40 dBm tone riding on bias levels near 1 V is
below the control's tolerance, so the steps stepped over it. A trtol of 1 still
missed the window before standby and took longer than a fixed step. The wake bench
uses a fixed step of 31.25 ps, 8 points a cycle. At that step its gain reads 0.6 to
1.0 dB below the function bench's 12.5 ps step over the corners (14.97 against
15.78 dB at tt in the sign-off run). The wake time compares the gain with its own
value before standby in the same run, so the offset cancels, and the gain after the
wake matches the gain before within 0.01 dB at every corner.

Wake bench run time
-------------------

A first wake run of 3.3 us from power-up at a 25 ps step took 11 minutes of CPU a
corner on the schematic. The bench now starts from the operating point with en
high, sleeps for 250 ns and runs 1.06 us past the wake, at 8 points a cycle with
KLU (14% off the matrix time), which is 43.5k steps. At tt on the extracted core
it took 276 s of CPU with one other simulation on the machine. The release-three
function bench, which its notes give as about 300 s, took 724 s of CPU alone on
the same machine, so this machine is about 2.4 times slower than the one that the
budgets were set on, and the wake bench is about 115 s there. Each time step costs
about 4.7 ms on the extracted core against 2.8 ms on the schematic.

Function bench run time
-----------------------

The function bench ran 620 ns at a 4 ps step. It now waits 300 ns after the ramp,
which settles the supply current within 1% at every corner, and runs at 12.5 ps
with KLU: 41.6k steps against 155k. The 12.5 ps step reads the gain 0.12 dB below
a 4 ps step at tt, because the trapezoidal rule shifts the tanks as if the tone
were at 4.03 GHz, and the transient gain stays within 0.1 dB of S21 at 4 GHz. The
bench took 233 s of CPU at tt on this machine with one other simulation running,
against 724 s for the old bench alone, so about 97 s on the machine of the
budgets.

Vectors joined by wrdata
------------------------

``wrdata FILE v(a)-v(b) -i(Vdd)`` wrote one column fewer than its header, because
ngspice reads the space-separated minus as a subtraction and joins the two
vectors. measure::wrdata refused the file. The benches form such vectors with
``let`` first.

M2 gates kicked above vdd at standby entry
------------------------------------------

When en falls, M1 turns off, d1 and s2 rise toward vdd, and Cb lifts the M2 gates
with them. At tt g2p reached 2.22 V, 0.42 V above vdd, and decays through the
52 kohm feeds and the divider's top resistor. After 250 ns of standby it sat 49 mV
above vdd at tt and 0.02 to 0.10 V above it over the corners (wake bench, sign-off
run), and at vdd 10 us after the edge (standby bench). No
device sees more than the supply across its oxide, because M2's drain and source
sit near vdd then. The wake bench waits 250 ns in standby, which brings every
clamped node within a millivolt of its rail and the M1 gates within 11 mV of vss
(ss_cold) at the sign-off corners.

Release five
------------

The notes below were met while the buffer and the bias network were drawn and the
amplifier's benches were moved onto all three extracted blocks.

Gate resistor at half a micron
------------------------------

The follower's gate resistors were 5.73 by 0.5 um res_high_po units. Magic's DRC
flagged the drawn 0.5 um body under P+poly.1a, although the generator drew it, so
each unit is now 0.51 um long, in the layout and the schematic alike. The resistance
rises by 2%.

Tcl names taken by the bias script
----------------------------------

A procedure named ``switch`` replaced Tcl's own command, and the kit's device
generators, which use it, failed. A variable named ``flip`` overwrote the list of
mirrored devices that the shared helpers kept under that name, and the flips' sizes
with it. The procedure is now ``single``, and the helpers keep their lists as
``device_turn`` and ``device_flip``.

Replica drain short of its bus
------------------------------

The first LVS of the bias network found rd1 open: its wire stopped 0.15 um short of
the M1 replica's drain bus. The wire now runs onto the bus.

Sink reference between the bleed sinks
--------------------------------------

XMB3 cannot share diffusion with the bleed sinks, because its drain is vb3 and
theirs are s2p and s2n. It is drawn as its own finger between the two halves of the
row, each half 41 fingers with a dummy at its outer end, and the gate bar runs
across all three.

Trim procedure loaded inside a procedure
----------------------------------------

With the measurements split into files, the sparam bench, which loads the Touchstone
reader itself, still picked its code, but function, wake and model stopped with
"invalid command name measure::touchstone". The fixture loads scripts/trim.tcl from
inside a procedure, so the reader that trim.tcl loads landed in the fixture's
namespace. Earlier every bench had loaded all measurements at the global level, which
hid this. The fixture now loads the trim procedure at the global level.

Follower gate wiring smaller than its estimate
----------------------------------------------

The schematic carried 20 fF of estimated wiring at each follower gate (cw_ga and
cw_gb), which the second tank counted on. The drawn buffer puts the resistors at the
gates, so that node carries much less. With the buffer extracted and the core drawn
as before, f_H rose from 6.55 to 6.85 GHz and S21 at 4.8 GHz fell by 0.36 dB at tt
and 0.35 dB at ss_hot (``signoff sim`` of the sparam bench with and without the
buffer's layout). The ripple at ff_cold stayed at 2.76 dB and NF at ss_hot rose by
0.01 dB. mu at ss_hot fell from 1.24 to 1.14, because the damping at d2 fell with
the capacitance. Every row is still met, so L2 was left at 4.5 nH; the margins that
extraction took are listed in the datasheet.

Bench run times with three blocks extracted
-------------------------------------------

CPU time of one run at tt, from ``/usr/bin/time`` on ``signoff sim`` with no
mismatch samples, on the 8-core design machine with the three benches side by side:

.. list-table::
   :header-rows: 1

   * - Bench
     - Core extracted
     - Core, buffer and bias extracted
     - Plan's limit
   * - function
     - 56 s
     - 162 s
     - 180 s
   * - wake
     - 82 s
     - 210 s
     - 240 s
   * - model
     - 79 s
     - 202 s
     - 180 s
   * - stability (alone)
     -
     - 176 s
     - 180 s

Each transient bench runs the same number of steps as before (41.6k for function),
and the cost of a step rose with the extracted devices: each bench netlist now holds
730 device instances against 429, because every finger of the flips, the
sinks and the header is its own device. The model bench is 22 s over the plan's
180 s. It is not shortened, because its two-tone window is set by the start-up tail
noted in release three.

The whole of ``.ci/run`` on a clean clone with an empty HOME, with all four
configurations and the tests, took 17.0 minutes on the 8 cores and 98 minutes of
CPU, within the 150 core-minutes that the plan allows.

Release six
-----------

The notes below were met while Initra HB was sized. Unless a note says otherwise,
each figure comes from ``signoff sim signoff/initra_hb.toml BENCH --corner CORNER
--samples 0`` on a copy of the project with the sizes that the note lists, the
buffer and the bias network extracted and the HB core as its schematic.

Inductors retuned alone
~~~~~~~~~~~~~~~~~~~~~~~

The plan's first cut kept the band-group-1 pairs, left out the tank MIM at d1 and
took Ls 1.2 nH, L1 2.8 nH and L2 2.9 nH, each with Q of 8 at 7.2 GHz. It gave S21 of
14.7 to 19.1 dB at tt with a ripple of 4.6 dB, and 4.9 to 5.3 dB at the other
corners, and ff_cold picked code 0. The first tank peaked at 6.95 GHz and fell 4.8 dB
by 8.24 GHz, while the second peaked at 8.2 GHz with a loaded Q near 2.5, too close
and too flat to lift the top of the band. The d1 node holds about 190 fF (M1's
drains, Cn, the wiring and M2's gate through Cb), so a loaded Q of 5 follows from the
first tank's own loss. L2 now sets f_H above the band (2.0 nH, 9.3 to 9.9 GHz), the
second tank's de-Q is halved (2.3 kohm across the pair) so that it gives a rising
slope, L1 at 3.0 nH puts f_L at 6.5 to 6.75 GHz, and Rq1 of 1.9 kohm holds the first
tank's peak at ff_cold and ss_cold. The ripple is then 2.24 to 2.84 dB at the four
corners.

Trim pick at code 0
~~~~~~~~~~~~~~~~~~~

With 50 M1 fingers the HB input matched at codes 0 (ff_cold), 3 (ss_cold), 4 (tt)
and 8 (ss_hot). The HB inductors lose less at DC than the replica's scaled losses
assume, so M1 runs above its band-group-1 ratio to the replica, and the boost at
7.2 GHz needs less gm for the match. 40 fingers gave 7 at tt and 10 to 15 at ss_hot as
the other sizes moved, which left ss_hot at the top of the range. 44 fingers with Cc of 24 um (B from 1.76 to
1.88) give 2, 4, 6 and 10, and the mismatch samples stay within 2 to 11.

A narrower M2 to lighten d1
~~~~~~~~~~~~~~~~~~~~~~~~~~~

M2's gate, seen through Cb, is about half of the capacitance at d1, so 30 fingers in
place of 50 were tried to widen the first tank. f_L jumped from 6.95 to 8.05 GHz. With
L1 at 3.3 or 3.6 nH to bring it back, S21 at ss_hot fell by 4 dB, because M2's gm fell
with its width, and NF at ss_hot rose to 5.76 and 6.03 dB. M2 keeps 50 fingers.

Model bench grid without the tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench compares the phase of S21 at the tone on the points of its band
sweep. 69 points from 6.24 to 8.24 GHz miss 7.2 GHz, and the bench stopped with "no
S21 point at 7.2e9 Hz in both runs". The fixture's band grid now adds points until
the tone lies on it: 76 points (26.7 MHz) for HB, and still 69 for band group 1.

Noise runs numbered by their points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench lists its noise-factor terms at both ends of the band, from two
one-point noise runs after the band sweep. The band sweep leaves the plots noise1 and
noise2, but each one-point run leaves one more plot, so the second listing is in
noise4, not noise5. ngspice stopped with "no such plot named noise5".

Initra HB noise figure at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

nf_max at ss_hot misses its limit of 5.0 dB. It stays on signoff/pending with its
best figure, 5.58 dB at 8.24 GHz in the sign-off run, after three recorded attempts.
Each attempt's figure is the noise bench's at ss_hot, at the trim pick.

#. The plan's first cut (Inductors retuned alone): 5.67 dB at 8.24 GHz and 5.49 dB at
   6.24 GHz, code 8. The terms at 8.24 GHz were M1 pair and DAC 1.26, M2 pair 0.77,
   inductor loss 0.34, Rq1 and Rq2 0.14, the follower with its sinks and gate
   resistors 0.12, and the rest 0.05.
#. The plan's levers for d1 and the boost. d1 at its floor with 30 M2 fingers and L1
   of 3.3 nH (f_L 7.5 to 8.05 GHz): 5.76 dB. B toward 2 with Cc of 24 um (1.88): 5.67
   dB. Cc of 24 um with 40 M1 fingers and Ls of 1.35 nH: 5.61 dB. The first of these
   also had Cc of 24 um and 40 M1 fingers. None reached 5.6 dB, because the M2 term
   rose as fast as the d1 capacitance fell.
#. M2's gm per unit of its gate load, by cutting its degeneration from 20 to 5 ohm,
   with f_L placed for the ripple. With L1 at 2.8 nH (f_L 6.7 to 6.95 GHz) NF at ss_hot
   fell to 5.18 dB, but the ripple was 3.7 to 4.3 dB at every corner. With L1 at 3.0 nH
   and the ripple under 3 dB at every corner, it is 5.58 dB (the signed-off sizes).

The listing of the sign-off run at ss_hot shows why the rest cannot close it:

.. list-table::
   :header-rows: 1

   * - Term
     - 6.24 GHz
     - 8.24 GHz
   * - M1 pair and DAC
     - 1.34
     - 1.22
   * - M2 pair
     - 0.13
     - 0.80
   * - M2 degeneration
     - 0.02
     - 0.01
   * - Rq1 and Rq2
     - 0.14
     - 0.15
   * - Ls loss
     - 0.17
     - 0.10
   * - L1 loss
     - 0.37
     - 0.20
   * - L2 loss
     - 0.01
     - 0.02
   * - Follower, its sinks and gate resistors
     - 0.19
     - 0.10
   * - Bleed sinks and gate feeds
     - 0.01
     - 0.01
   * - Noise factor less 1
     - 2.37
     - 2.62

5.0 dB is a noise factor of 3.16, so every term after M1 must sum to less than 0.94
at 8.24 GHz and 0.82 at 6.24 GHz. M1's term is its channel noise over the boost, with
the device at 358 K against a source at 290 K. The boost is within 6% of its ideal 2,
and M1 keeps the replica's finger shape. The first tank's loss at Q of 8 is 4 Rs over
its parallel resistance, 0.2 to 0.37 across the band, and a larger L1 that would lower
it needs less capacitance at d1 than M2 leaves. The M2 term at 8.24 GHz falls only as
f_L rises, which takes the ripple past 3 dB. With the band-group-1 inductor loss (Q of
14 at 7.2 GHz) the plan's run gave 0.5 dB less, so the inductors' Q is the lever left,
and the plan takes Q of 8 as realistic for spirals of these values on this kit.

Bench run times of Initra HB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CPU time of one run at tt, from ``/usr/bin/time`` on ``signoff sim
signoff/initra_hb.toml BENCH --corner tt --samples 0``, with the four benches side by
side on the 8-core design machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Band group 1 (release five)
     - Initra HB
     - Plan's limit for HB
   * - function
     - 162 s
     - 268 s
     - 300 s
   * - wake
     - 210 s
     - 377 s
     - 400 s
   * - model
     - 202 s
     - 209 s
     - 360 s
   * - stability
     - 176 s (alone)
     - 228 s
     - 200 s

The transient benches step at a fixed share of the tone's period (20 points a cycle
for function, 8 for wake), so at 7.2 GHz they take 1.8 times the steps. The model bench
steps at 1 ps whatever the tone. Stability is 28 s over the plan's line: its sweep runs
to 30 GHz and its common-mode step is the same, and it was not shortened, because the
whole sign-off stays within its time (see the README).

Two sign-off runs side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan runs the two amplifiers' ``signoff run`` side by side, because each leaves
cores idle in its fault tail. On a clean clone with an empty HOME, ``.ci/run`` passed
both times, but took 42.4 minutes with all 8 cores given to each run and 44.7 minutes
with 4 each (247 minutes of CPU), against the 30 that the plan allows. With all the
cores each, the spec stage of band group 1 took 2011 s and that of Initra HB 2175 s,
where each run alone takes about 16 and 12 minutes in all: 16 simulations on 8 cores
ran at well under half their speed. With 4 cores each, band group 1's fault tail ran
its four model benches on 4 cores alone. One after the other, ``.ci/run`` passed in
34.3 minutes (207 minutes of CPU): band group 1's run took about 18 minutes, of which
its fault stage took about 8 with most cores idle, and Initra HB's about 13.
``make signoff`` now starts Initra HB when band group 1's spec stage has ended, so
that HB fills the cores that the fault stage leaves idle. On a clean clone with an
empty HOME, ``.ci/run`` then passed in 22.6 minutes with 163 minutes of CPU and 597
tests passed, within the plan's 30 minutes.

Band group 1 re-centred with L2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction of the buffer and the bias network took S21 at ss_hot from 11.76 to 11.36
dB and the ripple at ff_cold from 2.75 to 2.77 dB. L2 alone was run at 4.3 to 4.7 nH
(``signoff sim signoff/initra.toml sparam`` and ``noise`` at ss_hot and ff_cold, and
tt at 4.3, 4.5 and 4.7 nH). Both figures rise with L2: S21 at ss_hot by about 0.26 dB
and the ripple at ff_cold by about 0.065 dB for each 0.1 nH. S21 at ss_hot is back at
11.76 dB from about 4.66 nH, where the ripple at ff_cold is about 2.88 dB, and the
ripple stays at or under 2.77 dB only up to 4.5 nH. No value restores both, so L2 stays
at 4.5 nH and band group 1 is unchanged. Its other knobs for the ripple (Rq2, C1) are in
the drawn core.

.. list-table::
   :header-rows: 1

   * - L2
     - S21 least, ss_hot
     - Ripple, ff_cold
     - NF, ss_hot
   * - 4.3 nH
     - 10.83 dB
     - 2.65 dB
     - 4.87 dB
   * - 4.4 nH
     - 11.10 dB
     - 2.71 dB
     - 4.85 dB
   * - 4.5 nH
     - 11.36 dB
     - 2.77 dB
     - 4.83 dB
   * - 4.6 nH
     - 11.62 dB
     - 2.84 dB
     - 4.81 dB
   * - 4.7 nH
     - 11.87 dB
     - 2.90 dB
     - 4.80 dB
