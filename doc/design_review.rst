Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification and the plan (DR-1 to DR-11). A second reading of the plan added
R2-1 and R2-2. Release one was then reviewed from its netlists, benches and
sign-off run, with a two-tone run added on its schematic (DR-12 to DR-16), and the
changed plan was read once more (DR-17 to DR-21). The Verilog-A model, its fit and
its bench were then read by a reviewer who had no part in them, with the
specification, the plan, the files and the model bench's runs at the four corners,
and who worked each case with runs of their own (R3-1 to R3-6). The power-down plan
of release four was read by one more reviewer, with the specification, the plan
and the release-three netlists and benches (DR-22 to DR-24), and a wideband run of
the release-three circuit added DR-25. The plan for drawing the buffer and the
bias network was read by one more reviewer, with the specification, the plan, the
release-four netlists, benches and configurations and the sign-off tool's manual
(DR-26 to DR-28), and DR-29 was found while that plan was written. The plan for Initra HB was read by one more reviewer, with the specification, the plan, the earlier findings, the draft limits of the variant and the release-five project, by hand calculation (DR-30 to DR-34). Each row gives the failing case,
its severity, the fix, and the run or test that covers it. Runs are named as you
would start them from the project root, for example
``signoff sim signoff/initra.toml sparam --corner tt``. Figures are from the
schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The gate sees Cgs to its own moving source and Cgd to d1, so Cc of 81 fF
       gives a boost of about 1.0 instead of 1.75.
     - Blocks nf_max and s11_max
     - Neutralising Cn from each d1 to the opposite gate, Cc sized from the full
       gate equation. The 50 um M1 has about 40 fF of gate load, so Cc is 650 fF
       (18 um square) in release two.
     - ``boost_4g`` of the sparam bench (1.80 at tt, 1.76 to 1.83 over the
       corners, extracted blocks, release-five sign-off run), and nf_max
   * - DR-2
     - A coupling C1 in series with the M2 gate holds d1 near 85 fF and puts
       f_L at 7.6 GHz.
     - Blocks s21_min and s21_ripple
     - C1 is a tank MIM from d1 to vss, and Cb of 1 pF couples d1 to M2.
     - s21_min and s21_ripple at tt, and the S21 table in the README
   * - DR-3
     - Two Q-8 tanks staggered across the band leave a mid-band peak of about
       6 dB.
     - Blocks s21_ripple and nf_max
     - De-Q resistors on both tanks (4.8 kohm from d1 to s2, 1.1 kohm across
       d2), the cascade checked at five frequencies.
     - s21_ripple, and the five-frequency S21 and NF tables in the README
   * - DR-4
     - The match and headroom tables implied different Ls, so S11 reached
       -5 dB at 4.8 GHz or NF reached 5 dB.
     - Blocks s11_max or nf_max
     - Ls of 4 nH in release two, with its series loss in the replica (five
       times R_Ls) and in the noise run.
     - s11_max at every corner and with mismatch (at most -14.8 dB with the
       three blocks extracted, release-five sign-off run)
   * - DR-5
     - A 5 kohm gate feed adds 0.26 to the noise factor.
     - Blocks nf_max at ss_hot
     - Gate feeds of 52 kohm on res_high_po.
     - The noise bench's log lists the noise-factor terms by group at 4.8 GHz.
       The four feeds together give 0.010 at ss_hot
   * - DR-6
     - A diode replica with its source on vss sets M1 12 to 19% low and leaves
       M1 0.09 V above Vdsat.
     - Blocks s11_max and nf_max at ss_hot once the trim range is used up
     - A replica of the half's DC path, 1/5 in release two: ten M1 fingers on
       five times R_Ls under ten M2 fingers, with five times R_L1 and Rdeg
       between them.
     - ``m1_replica_ratio`` of the function bench (0.927 to 1.050 over the
       corners, release-five sign-off run), and ``headroom_m1_v`` of every bench (at least 0.2 V at the
       picks)
   * - DR-7
     - Body effect on M2 leaves the PMOS feed of the M2 gate 0.11 V at ss_cold.
     - Blocks sparam, noise and function rows at ss_cold and ss_hot
     - M2 is nfet_01v8_lvt with its body on its source in deep n-well. In
       release two its gate is 6/7 of vdd from a res_high_po divider, so no
       saturated feed remains (DR-18).
     - ``headroom_m1_v`` and ``headroom_m2_v`` of every bench, and ``make
       headroom``, which powers up at codes 0 and 15 at every corner. At code 15
       M1 keeps 0.204 V at ss_hot and 0.250 V at ss_cold, and M2 at least 0.83 V
       (three blocks extracted)
   * - DR-8
     - A load resistor beside the port and gain read as vout/vemf misread S21
       by 3 and 6 dB.
     - Blocks s21_min and function_tt as measured
     - The port is the only termination in .sp runs, gain is
       20 log10(2 vout/vemf), and the DAC ratio is taken against the current
       into the iref pin.
     - attenuator-4.1 in tests/transient.test (the function bench's method on
       a matched 6.02 dB pad), and s21_4g_db against gain_db at tt (15.47 and
       15.39 dB, release-five sign-off run)
   * - DR-9
     - Without cascodes the DAC needs an Early voltage of 35 V at ss_cold, and
       6 um2 units give 3.9% at code 0.
     - Blocks dac_ratio at ss_cold
     - Cascoded reference and units, banks switched in their cascode gates,
       units of 22.7 um2.
     - dac_ratio with 20 samples at every corner
   * - DR-10
     - The trim rule was ambiguous and written twice.
     - Degrades margin, makes after-trim rows untrue
     - One procedure, scripts/trim.tcl: the lowest code within 0.1 dB of the
       least worst-case S11. Every after-trim bench calls it on its own 16
       Touchstone files and prints ``code``.
     - tests/trim.test: DR-10's case in both orders, a tie chain, both range
       ends, the band edge, every Touchstone format, and each bad input
   * - DR-11
     - The common mode at d2 is nearly undamped.
     - Degrades cm_poles margin
     - Rcm of 5 ohm from vdd to both L2.
     - ``cm_rhp_poles`` and ``cm_step_decay`` of the stability bench at all 16
       codes
   * - R2-1
     - If reset drew the mismatch again, a 16-code search would pick the
       luckiest of 16 amplifiers.
     - Would make s21_mismatch and s11_mismatch untrue
     - None needed: ngspice 45 keeps every device's draw across alterparam and
       reset. The benches step the code with alter and no reset.
     - tests/mismatch.test runs the kit's mismatch models through 16
       alterparam and reset steps and requires one threshold voltage
   * - R2-2
     - Below f_H the L2 tank is inductive, so Cgd2 feeds a negative
       conductance back to d1 and peaks the first stage at low frequency.
     - Blocks s21_ripple
     - Cross-coupled Cn2 of 19 fF from each d2 to the opposite M2 gate.
     - s21_ripple at every corner; the failure is in the design notes
   * - DR-12
     - Two tones of -45 dBm at 3.98 and 4.02 GHz gave IIP3 of -18.5 dBm at tt
       and -19.3 dBm at ff_cold on release one. The follower gave about
       -17.6 dBm referred to the input and the CS stage -10 dBm.
     - Blocks iip3
     - S21 near 16 dB at tt, a follower of 22.5 um at 3 mA whose high overdrive
       keeps gm flat, a 2 mA bleed sink under each M2 and 20 ohm of M2
       degeneration (design notes).
     - benches/linearity.tcl at every corner (``make linearity``): -7.8 to
       -10.1 dBm at the picks with the three blocks extracted. The iip3 row of the model
       bench in ``signoff run signoff/initra.toml``: -7.69 to -10.08 dBm
       (release-five sign-off run).
   * - DR-13
     - The worst-case S11 fell monotonically with the core current, so the
       trim picked code 0 at every corner.
     - Degrades margin
     - M1 at about 1.1 mA at code 8, where the match wants it, through a
       replica ratio of 4.5, with Ls of 4 nH. A ten-finger replica narrows the
       spread of picks under mismatch.
     - ``code`` of every after-trim bench: 8 at tt, 13 at ss_hot, 6 at ss_cold,
       2 at ff_cold, and 2 to 14 over the mismatch samples of the sparam bench
       (release-five sign-off run)
   * - DR-14
     - M2a and M2b drawn in one well would short s2p to s2n through their
       bodies.
     - Blocks LVS
     - Each M2 in its own isolated p-well, mirrored about the centre line.
     - LVS of the drawn core (``signoff run signoff/initra_core.toml``)
   * - DR-15
     - The replica stack and the cascoded iref input are loops that only the
       power-up showed settling.
     - Degrades margin
     - None needed: a 10% step of iref after settling moves vg1 with at most
       0.12% overshoot (3.0% in release three).
     - ``vg1_overshoot_pct`` and ``vg1_settling_ns`` of ``make headroom`` at
       every corner (at most 0.12% and 132 ns, three blocks extracted)
   * - DR-16
     - bsim4v5.out, a model-check log of ngspice, was committed at the root.
     - Degrades the repository
     - Removed. The netlist check and the mismatch test run ngspice in their
       build folders.
     - A clean ``git status`` after ``make test``
   * - DR-17
     - A follower that met its linearity share by current alone would take
       3.9 mA a side and pass 24 mW.
     - Blocks power
     - The follower gets its linearity from overdrive, at 3 mA a side, and the
       core runs at the match's current.
     - ``power_mw`` of the function bench at the tt pick: 22.49 mW
       (release-five sign-off run)
   * - DR-18
     - More M2 overdrive needs more gate voltage, and the saturated PMOS feed
       of the M2 gate had 0.09 V at ss_hot and code 15.
     - Blocks the linearity budget
     - M2's gate is 6/7 of vdd from a res_high_po divider. M2 gets its
       linearity from the bleed current and degeneration, so the M2 margin of
       0.9 V is spent on M1's headroom instead.
     - ``make linearity`` and ``make headroom`` at every corner
   * - DR-19
     - The noise budget left out the follower, the lower impedance at d2 and
       Cb's bottom plate on d1.
     - Degrades nf_max margin
     - Cb is drawn with its top plate on d1, and C1 was retuned to 10 fF from
       the extracted d1. The noise bench lists the follower, its sinks and gate
       resistors, Rq1 and Rq2, and the bleed sinks.
     - nf_max with the three blocks extracted at every corner (at most
       4.83 dB, ss_hot, release-five sign-off run)
       and the noise bench's listing of terms
   * - DR-20
     - A 50 um M1 written as one instance and extracted as 50 fingers shifts
       its threshold differently at ss and ff from its replica.
     - Degrades margin
     - M1, M2 and both replicas are single-finger instances
       (scripts/write_pairs.tcl types out the pairs).
     - ``m1_replica_ratio`` of the function bench at every corner
   * - DR-21
     - The benches read Vds and Vdsat of devices inside the core, which an
       extracted core renames.
     - Blocks every bench on the extracted core
     - Vds from nets of initra_lna, Vdsat from the replicas in initra_bias, and
       M1's current from the Ls inductor's branch. Since the bias network is
       drawn, Vdsat comes from bench-side copies of the replica fingers
       (DR-27).
     - The benches running on the extracted core in ``signoff run
       signoff/initra.toml``
   * - R3-1
     - The model's noise decks ran at 27 C, while the source resistors' dtemp
       assumed the corner's temperature. At ss_hot the source sat at 232 K and
       the model's NF read 4.12 dB at 3.1 GHz against 4.44 dB from the fit's
       formula, and at the cold corners 0.5 dB high.
     - Misleads (no row reads model NF)
     - The model decks carry the corner's ``.temp``.
     - tests/model.test model-2.4 (85 C)
   * - R3-2
     - The model did not invert, while the amplifier does. S21 of the model and
       the transistors were 154 degrees apart at 4 GHz at every corner, and the
       row compares magnitudes only.
     - Misleads a system deck (pulse polarity)
     - The model's output is -a_0 times the high tank, the fit refuses
       transistors of the other polarity, and the model bench prints the phase
       of the transistors' S21 against the model's at 4 GHz.
     - tests/model_fit.test model-8.13, ``s21_phase_error_deg`` of the model
       bench (-25.1 to -27.3 degrees, release-five sign-off run)
   * - R3-3
     - The cubic term came from one two-tone point at -45 dBm, so nothing
       checked that IM3 rises 3 dB a dB.
     - Misleads (a non-cubic IM3 would pass)
     - Two powers 10 dB apart (-42 and -32 dBm) in one transient. The bench
       fails unless the IM3 slope lies within 3 +/- 0.3, and v_ip3 comes from
       the mean of the two IIP3 values.
     - ``transistor_im3_slope`` of the model bench at every corner (2.93 to
       3.04, release-five sign-off run)
   * - R3-4
     - The model's IIP3 is right only at 4 GHz. At tt the transistors gave
       -9.38 dBm with tones at 3.12 and 3.16 GHz and -6.27 dBm at 4.80 and
       4.84 GHz, where the model gives -9.06 and -8.72 dBm, because the
       transistors' distortion arises behind the first tank.
     - Misleads (no row reads IIP3 away from 4 GHz)
     - None in the model, which has one memoryless term. The datasheet states
       that the model's IIP3 holds at 4.0 GHz only.
     - The review's own two-tone runs, which the project does not keep.
       ``make model-sweeps`` records the model's IIP3 across the band.
   * - R3-5
     - The cubic term i = v - (4/3) v^3 / v_ip3^2 has no bound. Beyond
       v_ip3/2 at the sensed input the model's output folded back, and at
       0 dBm its gain was 32.5 dB against 1 dB for the transistors.
     - Hazard in large-signal transients
     - The transconductance is (v_ip3/2) tanh(2 v / v_ip3), which has the same
       cubic term and saturates.
     - tests/model.test model-1.1, model-1.2 and model-1.5
   * - R3-6
     - The model holds every pin at 0 V DC through 1 Mohm, while the
       amplifier's outputs sit at 0.55 V at tt.
     - Misleads a DC-coupled system deck
     - None. The datasheet states that the model is for AC-coupled use.
     - Not applicable

   * - DR-22
     - The DAC's vcas branch drew about 6 uA from vdd, which alone breaks the
       off current. Switched off, it would leave some 50 cascode gates to
       recharge from one unit current (about 1.1 us at ss_cold and code 15), or
       the 50 uA would charge the pin toward vdd and overdrive every mirror at
       each wake.
     - Blocks wake_time, or overshoots every bias current at the wake
     - The cascode bias comes from the reference itself. A 4.4 kohm res_high_po
       runs from the iref pin to the mirror gates, and every reference cascode
       gate sits on the pin, 0.22 to 0.29 V above the mirror gates. The base,
       fixed and switched banks take the pin voltage through an en pass gate
       with a clamp (cas_on), and the vdd-fed branch is gone. The pin sinks
       iref through standby at its on-state voltage.
     - off_current and wake_time at every corner. The wake bench's peaks in
       the release-five sign-off run, with the three blocks extracted
       (``iref_overshoot_pct`` 0, ``vg1_overshoot_pct`` at most 1.33,
       ``m1_overshoot_pct`` at most 1.02, ``idd_overshoot_pct`` at most 0.19),
       the iref step of ``make
       headroom``, and both dac_ratio rows
   * - DR-23
     - A standby bench that powers up with en low never charges vb3, so it
       reads leakage even with the vb3 clamp left out, while the part entered
       from the on state leaves a 1/t tail of microamps.
     - Degrades a margin (off_current could pass while the part misses it)
     - The standby bench powers up with en high, drops en after 1 us and
       averages the supply current from 5 to 10 us after the edge. The wake
       bench also starts from the on state and compares the gain after the
       wake with the gain before standby.
     - The faults tests/faults/vb3_clamp_missing.patch and
       tests/faults/divider_switch_tied_on.patch, each caught by off_current at
       every corner in ``signoff run signoff/initra.toml``
   * - DR-24
     - A pfet header at the top of the M2 gate divider, counted in the ratio at
       tt, would lower vg2 by about 30 mV at ss_hot and code 15.
     - Degrades the M1 headroom margin
     - An nfet of W/L 20 at the foot of the divider, driven by the buffered en.
       It moves vg2 by a seventh of its drop, and the M2 gates park at vdd in
       standby. The one switch at a top end, the hvt header of the PMOS flips,
       feeds the diodes and their copies alike, so its drop enters no ratio.
     - ``divider_drop_mv_code*`` (3.8 to 5.3 mV) and ``header_drop_mv_code*``
       (2.4 to 6.5 mV) of ``make headroom`` at every corner with the three
       blocks extracted, and the headroom figures of every bench
   * - DR-25
     - The second stage peaks at 6.55 GHz (release four, extracted core), so S21 from 5.15
       to 5.85 GHz equals the in-band gain at the slow corners, and S21 at
       2.4 GHz is only 8 to 10 dB below the band.
     - No row is missed, but a receiver designer needs the figures to size the
       filter ahead of the amplifier
     - None in the amplifier. The sparam bench prints S21 at 2.4 GHz, its least
       and greatest from 5.15 to 5.85 GHz, the 3 dB band edges and the group
       delay's range in band from a 1 to 12 GHz sweep at the pick, and the
       datasheet gives them at every corner.
     - ``s21_2g4_db``, ``s21_wlan_min_db``, ``s21_wlan_max_db``,
       ``band_lower_ghz``, ``band_upper_ghz``, ``delay_min_ps`` and
       ``delay_max_ps`` of the sparam bench, and the datasheet's out-of-band
       table
   * - DR-26
     - LVS compares each resistor's size within 1% after series units merge,
       so a divider unit drawn at the wrong length fails LVS long before
       vg2_ratio moves. The top unit must be 7% long, or a lower one about
       40%, to move vg2 by 1%, and the largest slip that LVS passes moves it by
       0.14%, inside the mismatch spread. A divider slip aimed at vg2_ratio
       would escape it.
     - Breaks CI (a planted fault that its row cannot catch)
     - The layout fault of each new block is aimed at lvs, as the core's are.
       vg2_ratio holds the divider's matching, the foot switch's drop and the
       extracted block's DC function.
     - tests/faults/divider_top_long.patch and
       tests/faults/sink_strip_swapped.patch, each caught by lvs in
       ``signoff run signoff/initra_bias.toml`` and
       ``signoff run signoff/initra_buffer.toml``, and vg2_ratio with 20
       samples at every corner (worst 0.44%, ss_hot, release run)
   * - DR-27
     - Once the bias network is extracted its devices are renumbered, so the
       probes of the replicas' Vdsat and current behind the headroom figures
       and m1_replica_ratio fail, ``make headroom`` and ``make typical`` stop,
       and the noise listing's groups for the buffer and the bias network read
       nothing. DR-15, DR-18, DR-20 and DR-24 would lose their coverage on the
       signed-off netlist.
     - Breaks two make targets and removes the coverage of four findings
     - The bias layout labels vg1, vg2, vg2_foot, vdd_bias, rd1, rs1, rm2 and
       rs2 in its top cell. Vdsat and the replica's current come from
       bench-side copies of one M1 replica finger and one M2 replica finger,
       whose terminals follow the labelled nets through voltage-controlled
       sources that load nothing. The noise listing groups the buffer's and the
       bias network's terms by cell, device type and size, read from the
       netlist that the bench simulates.
     - ``make headroom`` and ``make typical`` with all three blocks extracted,
       m1_replica_ratio and the headroom figures printed by the function bench
       at every corner, and tests/noise.test
   * - DR-28
     - The buffer and the bias network as first planned extract to about 436
       fingers, against 384 device instances in each transient bench of
       release four, which would take the sign-off past its CPU budget.
     - Breaks the CPU budget and the 30 minute CI aim
     - The header is drawn as 9 fingers of 40 um and the flips as 76 fingers
       of 10 um. Function, wake and model are timed at tt with all three blocks
       extracted before the layout keys land.
     - The bench times in doc/design_notes.rst and the clean-clone CI time in
       the README
   * - DR-29
     - follower_sink_quarter, divider_switch_tied_on and vb3_clamp_missing
       patch the schematics only. With the buffer and the bias network
       simulated from their layouts, such a patch changes nothing that is
       simulated, or breaks LVS so that the row fails for a reason that is not
       the slip.
     - Breaks CI, or leaves three faults caught for the wrong reason
     - Each of the three patches changes the layout script the same way as the
       schematic, with ``build = "make layout"``.
     - The three faults caught at every corner by iip3 and off_current in
       ``signoff run signoff/initra.toml`` with the blocks drawn
   * - DR-30
     - With the first tank tuned low (L1 3.3 nH, f_L 6.4 GHz) its impedance at 8.24
       GHz is 234 ohm against 300 ohm at 4.8 GHz in band group 1, every term after
       d1 grows by 1.6, and the 1.2 nH input coil at Q of 8 loses more. F at ss_hot
       comes to about 3.45 (5.4 dB) before any f/fT term.
     - Misses a binding row at the worst corner
     - F budgeted at 6.24 and 8.24 GHz at ss_hot term by term, no MIM at d1, f_L
       placed for the noise figure as far as the ripple allows, and a miss after three
       recorded attempts left pending with its best figure and listing.
     - The noise bench at every corner with its term listing at 6.24 and 8.24 GHz,
       ``stage1_top_db`` of the sparam bench, and the three attempts in
       doc/design_notes.rst. nf_max at ss_hot is 5.58 dB in
       ``signoff run signoff/initra_hb.toml`` and stays on signoff/pending
   * - DR-31
     - The band-group-1 L2 in the HB top level puts f_H at 6.85 GHz. The least
       in-band gain falls by only 1.8 dB, so s21_min stays above 10 dB at three
       corners, while the ripple rises to about 12.7 dB. The stage sweep stopped at
       8 GHz, so an f_H above it printed as 8.0.
     - Breaks CI (a planted fault that its row cannot catch at every corner), and a
       misprinted stage figure
     - The fault is aimed at s21_ripple. The HB stage sweep runs from 1 to 16 GHz,
       and sparam prints each stage's peak and the first stage's gain at the top of
       the band.
     - tests/faults/hb_l2_copy_slip.patch caught at every corner in
       ``signoff run signoff/initra_hb.toml`` (ripple 8.2 to 14.6 dB), and
       ``f_h_ghz`` of 9.3 to 9.9 GHz printed by the HB sparam bench
   * - DR-32
     - An HB part trimmed with the band-group-1 band is judged where its input is far
       off resonance. The worst S11 falls with every code, code 15 is picked with exit
       status 0, and the part draws about 26.7 mW at tt.
     - A production error that nothing reports
     - The variant is a required first argument of the trim procedure (``tclsh
       scripts/trim.tcl hb DIR``), read from scripts/variants.tcl with the benches. A
       call without it stops with an error.
     - tests/trim.test: HB curves, a band-group-1 set judged as HB (error), a call
       without the variant and one with an unknown variant (errors)
   * - DR-33
     - With the model rows left for release seven, no HB release could be cut, and
       the IIP3 at 7.2 GHz would stay unknown until the core is drawn, although band
       group 1 keeps only 1.9 dB over -12 dBm at ss_cold and the shared follower's
       share there is -6.1 dBm.
     - The release cannot be cut, and a linearity risk stays hidden
     - The model bench joins the HB configuration, fitted from HB runs at each
       corner with two tones at 7.20 and 7.21 GHz, and the transistors' IIP3 is run
       beside it.
     - iip3 and model_agreement of initra_hb at every corner (iip3 -11.13 dBm at
       ss_cold), and ``make linearity CONFIG=signoff/initra_hb.toml`` recorded in the
       README
   * - DR-34
     - HB function and wake at 7.2 GHz take about 1.8 times band group 1's steps,
       and the two amplifiers together take about 190 core-minutes against the 150
       that one took, at least 20 minutes on 8 cores if run one after the other.
     - Breaks the CPU budget and the 30 minute CI aim
     - The CPU table gains HB lines (function 300 s, wake 400 s, model 360 s,
       stability 200 s), and HB function, wake and model were timed at tt before
       the configuration landed. The two amplifier configurations were run side by
       side as planned and took longer than one after the other (doc/design_notes.rst),
       so ``make signoff`` starts Initra HB when band group 1 reaches its fault stage.
     - The bench times in doc/design_notes.rst (stability 228 s against 200 s is
       over) and the clean-clone CI time in the README (22.6 minutes on 8 cores)
