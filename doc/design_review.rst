Design review
=============

The plan of hinge-e was read by reviewers who had no part in it and worked concrete cases
through it by hand. Each row below is a fault that they showed, with its failing case, how
severe it is, what the design does about it and the test or run that covers it. Rows 1 to 8
are the review of the plan, rows 9 to 19 the review of the first cut, rows 20 to 32 the
review of the drawn core and rows 33 to 36 the review of the driver's standby state, numbered as
in the plan's design review. Rows S1 to S4 were found by this project in a second reading of the
plan and in the first simulations of the output stage, rows S5 to S7 in the simulations of
the driver's slow footer, and rows S8 and S9 in the simulations of the drawn driver. The review
of the band and of the change that its retune made is the last table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - H2 at the load is -20 to -24 dBc with a plain L-match, since the ideal class-E drain
       has V2/V1 of -5.7 dB and an L-match of Q 0.6 removes only 3 to 4 dB more.
     - binding row 5
     - The L-match's shunt arm in ``pa_load`` is a series Lt-Ct resonant at 4.8 GHz, which is
       capacitive at the carrier.
     - ``h2`` at every corner (``pa`` bench)
   * - 2
     - A coil modelled as L with R = wL/10 puts that resistance in the DC path, so the choke
       alone costs 1.5 to 4 dB.
     - binding rows 1 and 2
     - ``spice/coil.spice`` keeps Q = 10 at 2.4 GHz with a series R of w0 L / 30 (the DC
       resistance of a 3 um TopMetal2 spiral) and the rest as a parallel loss.
     - ``tests/test_coil.tcl`` (Q at 2.4 GHz and DC resistance)
   * - 3
     - The power and PAE budgets do not close. M2's Ron times its drain capacitance costs
       13 % at tt and 25 % at ss_hot, and the network loss left out the match coil.
     - binding rows 1 and 2
     - The drain load is set low (about 23 ohms), the series resonator is merged into the
       match coil to keep the series reactance small, and VG is as high as M1's gate-drain
       limit allows. PAE at ss_hot remains the row with the least margin.
     - ``pout``, ``pae`` and the mismatch rows; ``pa`` prints the driver and bias power
   * - 4
     - A conjugate Lg-Cg match puts 1.1 to 1.7 V peak on the first inverter's gate, so its
       \|Vgs\| and \|Vgd\| reach 1.7 to 2.3 V.
     - binding row 3
     - A shunt rppd of 240 ohms in ``pa_driver`` sets the first gate's input resistance,
       which gives about 0.53 V peak. That is a little below the planned 0.6 to 0.8 V,
       because 0.6 V reached 1.42 V of \|Vgs\| with 3 dB of overdrive at ff_cold.
     - ``vgs_lv`` and ``vgd_lv`` at ff_cold; the run with 3 dB of overdrive at ff_cold, due
       before the corners close
   * - 5
     - In standby, at code 0, with IREF absent or with VDDIO up before VDD, an sg13_hv PMOS
       switched from VDDIO sees 3.6 V across its gate at ff_cold.
     - binding row 3
     - All bias switching is on the low side with sg13_hv NMOS gated from 1.2 V, VG has an
       NMOS pull-down, and the IREF sink stays connected.
     - ``vgs_hv`` and ``vgd_hv``, taken by ``pa`` over full power, standby, code 0, IREF
       absent, each supply alone and EN steps
   * - 6
     - With a fixed IREF into rppd, VG follows the resistor corner and ``mid`` reaches 1.52
       to 1.56 V with M1 off at ff, 125 C, res wcs.
     - binding row 3
     - VG is I R plus the Vgs of a diode-connected sg13_hv replica of M2, decoupled by
       22 pF (20 pF at cap bcs), with a settling budget of 2 us.
     - ``vgd_lv`` at every corner, ``vg_settle`` (``bias`` bench); the crossing run of the
       whole amplifier at ff, 125 C, res wcs, due before the corners close
   * - 7
     - The driver needs 9 to 12 mW, not 6 mW, for 40 ps edges into the 1 pF switch gate at
       ss_hot.
     - margin (about 4 points of PAE)
     - The driver budget is 10 mW with 60 ps edges at ss_hot.
     - ``pae`` rows; ``pa`` prints ``pdriver_mw``
   * - 8
     - A ``pa`` run started from EN needs about 1 us of simulated time, so CI would exceed
       45 minutes.
     - margin (CI time)
     - ``pa`` starts from the DC operating point with the drive applied at t = 0, runs
       150 ns and measures the last 10 whole cycles. EN steps run without drive.
     - ``settled_window`` (change between the last two windows under 0.05 dB at tt)

Review of the first cut
-----------------------

The first whole amplifier was read at its netlists and at the waveforms of its sign-off run,
and its output stage was studied in scratch runs. Figures marked extracted come from the
amplifier with pa_cascode and pa_bias drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 9
     - The stage is hard-switched: at tt the switch turns on at 96.6 % of a 2.39 V drain peak,
       because M2's on-resistance (about 5 ohms at 780 um) is three times the planned value.
     - binding row 4, and rows 1 and 2 through the loss
     - The ``pa`` bench prints the loss of M1, M2, each coil and the driver, and the stage was
       redesigned from that split (M1 760 um, M2 745 um, 0.75 pF at ``mid``, a longer on-time,
       a hotter VG). Turn-on is now 76.6 % at tt (extracted). A fourth attempt from the
       finite-feed equations reached 22.6 %, but only at 8.25 dBm. The row stays open.
     - ``zvs`` at tt; the loss figures of ``pa``; the note on zero-voltage switching
   * - 10
     - At ss_hot the amplifier gives 7.78 dBm at 16.2 % PAE, and the driver takes as much as
       the output.
     - binding rows 1 and 2
     - Output power at ss_hot is now 10.4 dBm (extracted) and 9.31 dBm on the schematic. The
       driver takes 10.7 uW per um of M1 at tt. PAE at ss_hot had three structured attempts and
       stays open at 23.3 % (extracted), with the analysis in the note on slow-corner power.
     - ``pout`` and ``pae`` at every corner, ``pae_mismatch``; the attempts' notes
   * - 11
     - With M1 off, ``mid`` seems to follow 0.4 of the drain, so no VG keeps both ``mid`` and
       M2's gate-drain voltage within their ratings at ff_cold.
     - binding rows 3 and 4
     - The follow is the switch current and M2's channel charge dumped into ``mid`` at
       turn-off, plus a slow weak-inversion tail. A 0.75 pF cap_cmim at ``mid`` held the
       overshoot. The window at each corner is in the note on the stress window. With the gate
       resonator and today's VG the overshoot no longer sets the stress, and the capacitor was
       removed for the band (row 41).
     - ``vgd_lv`` and ``vgd_hv`` at every corner and in every mode
   * - 12
     - A longer on-time raises the drain peak, and a duty set by a skewed stage can leave GSW
       high with no drive.
     - binding row 3, idle supply
     - The on-time is set by the predriver's trip point, after the skewed stage that parks GSW
       low, and is 59 % at tt. The drain peaks at 3.41 V at ff_cold (extracted), so M2's
       gate-drain voltage stays well inside its rating.
     - ``vgd_hv`` at ff_cold; ``idle_gsw`` and ``idle_vdd``
   * - 13
     - Margins are thin: H2 at -30.15 dBc, M1's gate-drain voltage at 1.45 V and ``mid`` at
       1.44 V. Extraction moves them.
     - binding rows 3 and 5
     - Extraction raised H2 to -24.4 dBc at ff_cold. A second tank at 2f0 in the load's series
       branch brings it to -31.3 dBc (extracted), short of the -35 dBc budget. ``mid`` peaks
       near 1.0 V on the extracted core.
     - ``h2``, ``h3`` and ``vgd_lv`` on the extracted core; the note on the second harmonic
   * - 14
     - With 3 dB of overdrive the first inverter's gate may reach 1.57 to 1.75 V at ff_cold.
     - binding row 3 at a crossing
     - Not needed: with 3 dBm of drive at ff_cold the first inverter's \|Vgs\| peaked at 1.36 V
       (crossing run of the first cut), within the 1.5 V rating.
     - ``doc/crossings.md``
   * - 15
     - A PMOS mirror output from VDDIO would hold 3.1 to 3.4 V across its gate-drain in the
       off modes at ff_cold.
     - binding row 3 in off modes
     - Already handled by the PMOS cascode with its gate at 0.55 VDDIO.
     - ``vgd_hv`` over every mode at every corner
   * - 16
     - The ``pa`` deck was estimated at over 10 minutes a run.
     - CI time
     - Wrong by measurement on the schematic (about 75 s). On the extracted core, where Magic
       gives one device for each finger, a run takes about 10 minutes, so the full-power
       transient was cut from 150 ns to 100 ns (the last two windows agree within 0.01 dB).
     - the CI time in each closing note; ``settled_window``
   * - 17
     - The 2:1 VSWR records run on the model, which has no ``mid`` and prints no stress.
     - reliability record
     - The eight phases also run on transistors (extracted core) at tt and ff_cold with the
       stress scan. No rating is exceeded; M2's gate-to-drain reaches 2.77 V at ff_cold.
     - ``make vswr-stress``; the note on VSWR stress
   * - 18
     - Each ``pa`` run writes about 300 MB of raw files.
     - CI disk and time
     - The deck saves only the device terminals and loss probes that it reads: 31.5 MB at tt
       on the schematic.
     - the size of a ``pa`` run folder
   * - 19
     - The turn-on budget equalled its limit, and a resistive model of M2 overstates the output
       at low VG.
     - margin; model records
     - The turn-on budget is 10 %, and the row is open. The model limits the current of M1 and
       M2 and is also compared at code 8 (0.38 dB in the run of 2026-12-23).
     - ``zvs``; ``model_pout`` and ``pout_error_low_db``

Faults found in simulation
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With EN high and no drive, GSW may idle high. M1 and M2 then conduct about 200 mA
       through the choke, and the first turn-off after drive starts spikes the drain, which
       figures from the last 10 cycles miss.
     - binding row 3, supply
     - GSW must idle low with EN high and no drive. Stress peaks are taken from t = 0 of
       every run.
     - ``idle_gsw`` and ``idle_vdd`` at every corner and ``idle_gsw_mismatch``; stress
       figures of ``pa`` from t = 0
   * - S2
     - M2's gate-drain stress is not measured with drive at intermediate codes, where VG is
       near 1.4 V and the drain still peaks near 4.7 V at ff_cold.
     - binding row 3
     - ``pa`` drives the amplifier at codes 4, 8 and 12 as well, at every corner.
     - ``vgs_hv`` and ``vgd_hv``
   * - S3
     - H3 at the load is -26 dBc with the trap alone (scratch run of the output stage's
       schematic with an ideal gate pulse at tt), because the trap is inductive at 3f0.
     - binding row 5
     - A cap_cmim across the match coil makes it a tank at 7.2 GHz, which is inductive at the
       carrier and blocks H3.
     - ``h3`` at every corner
   * - S4
     - With M1 off, ``mid`` follows the drain through M2 up to about VG minus 0.55 V (scratch
       runs of the output stage's schematic at tt), and the
       charge that it takes bends the drain waveform. A ZVS tuning then delivers too little
       power, while the efficient tuning turns on at a high drain voltage.
     - binding row 4
     - Open. The design is tuned for power and PAE, and the zero-voltage-switching row stands
       on the pending list with its figure (row 9).
     - ``zvs`` at tt
   * - 20
     - The load is detuned capacitive at the carrier. The 4.72 nH feed against the fitted 1.14 pF
       drain capacitance resonates at 2.17 GHz (q = 0.90), and the series branch is 38.9 - j9.2 ohm
       at 2.4 GHz, where q under 1.41 wants it inductive. The drain holds 77 % of its peak at turn-
       on at tt.
     - binding row 4; row 2 at ss_hot
     - None for the turn-on, which the limit file marks out of reach after four attempts. The
       ``load`` bench now prints the drain impedance at f0, 2f0 and 3f0 and the series branch (38.6 -
       j10.3 ohm), and the note on zero-voltage switching records them with q. The loss was taken
       from the driver instead (row 28).
     - ``zvs`` at tt, printed as out of reach; the ``load`` bench
   * - 21
     - VG is not settled when the ``pa`` figures are taken: it drops 35 mV when the drive starts
       and recovers with about 250 ns, still rising at 100 ns.
     - every ``pa`` figure
     - The deck runs the drive's start from the operating point, presets VG by ``.ic`` above its
       operating value by the drop it measured, and finds VG's settled value from both runs (note
       on VG settling). Output power at tt rose by 0.05 dB.
     - project row ``vg_settled`` (``vg_distance_mv`` 2 mV or less) at every corner
   * - 22
     - With IREF absent nothing holds VG, the ss_cold operating point failed and the transient
       fallback put VG at 0.049 V.
     - row 3 in that mode
     - MXI, an sg13_hv NMOS gated by the IREF diode, sits in the release path of the VG pull-down,
       so a lost IREF pulls VG to VSS. The IREF-absent run now reaches its operating point at every
       corner (note on VG with IREF lost).
     - the ``pa`` bench's IREF-absent run (``vg_no_iref_v``), with no fallback note
   * - 23
     - ``model_m2_ron`` is computed at VG 1.9 V instead of the corner's VG, 3.10 against 3.33 ohm
       at tt.
     - project row reads 7 % low
     - The fit takes M2's resistance at the VG it read at code 15 of the corner (3.33 ohm at tt).
     - ``model_m2_ron``; the M2 finger fault still fails it
   * - 24
     - The driver note gives 49 to 53 % on-time against 55 to 64 % measured, and the datasheet
       gives no VDDD current with no drive.
     - user guide
     - The ``pa`` bench prints ``on_time_pct``, the driver notes give the sign-off run's on-time,
       and the datasheet gives VDDD's idle current at every corner.
     - ``on_time_pct`` and ``idle_vddd_ua`` of the ``pa`` bench
   * - 25
     - CI took 57 minutes on 8 cores; a ``pa`` run took about 11 minutes because Magic writes 301
       fingers as devices, and the load's fault reran ``pa`` at four corners.
     - landing
     - ``layout/extract.tcl`` writes the drawn blocks with their fingers merged (``ext2spice
       merge``) and marked as drawn, and signoff simulates it through ``extracted``. A ``pa`` run
       takes under 3 minutes on one core. The load's fault is aimed at the ``load`` bench and its
       row ``load_h2``.
     - CI time on 2 cores in the closing note; note on the merged extraction
   * - 26
     - The charge of ``mid`` costs about 8 mW at ss_hot; a resonator at ``mid`` gave 27.9 % PAE at
       ss_hot.
     - row 2 at ss_hot; row 3 in transitions
     - Tried once on top of the gate resonator (31.9 % at ss_hot), with a diode clamp and with
       larger coils as the damping path. No case held ``mid`` at 1.4 V in every stop and start, so
       it was not adopted (note on the resonator at ``mid``). The 0.75 pF was later removed
       (row 41).
     - the note's scratch runs
   * - 27
     - The note on the drawn drain capacitance leaves open which device form is right.
     - trust in the extracted figures
     - The note now states that the finger-by-finger form, with every gate edge's fringe, is the
       drawn one, and the merged extraction keeps it.
     - the note
   * - 28
     - The driver takes 6.42 mW at ss_hot, most of it charging M1's gate.
     - row 2 at ss_hot; the 40 % stretch
     - A ``pa_resonator`` of 4.2 nH with 5.0 pF at GSW, output stage 80/50 um, predriver 17/22 um,
       skewed stage 12/12 um. PAE at ss_hot is 26.2 % and 35.5 % at tt; the 40 % stretch stays
       missed.
     - ``pae`` at every corner and under mismatch, ``pae_stretch``; ``kstab``, ``fbloop`` and
       ``startup`` rerun
   * - 29
     - With the resonator at ``mid``, a drive that stops while VG is up puts ``mid`` at 1.9 to 2.3
       V, and the ``pa`` deck had no stop.
     - row 3 in an ordinary mode
     - The resonator at ``mid`` was not adopted (row 26). The ``pa`` deck now stops the drive
       abruptly and over 2 ns, drops EN with the drive on and restarts after a 10 ns gap from the
       stopped state, each with its stress from t = 0.
     - ``vgs_lv``, ``vgd_lv``, ``vgs_hv``, ``vgd_hv`` over those runs at every corner
   * - 30
     - EN and code steps with the drive on need about 1.4 us each and would take 600 minutes of CI
       on 2 cores.
     - CI time
     - They run outside CI as ``make transitions-record`` at every corner (EN rising at code 15,
       code 15 to 8 and 8 to 15), recorded in the records folder of the documentation.
     - the transitions record
   * - 31
     - A drift budget of 1 mV over 20 periods passes a VG 35 mV low and rising.
     - every ``pa`` figure
     - VG's distance from its settled value, found in the same deck, is held to 2 mV (row 21).
     - project row ``vg_settled``
   * - 32
     - With the resonator at ``mid`` and Ct trimmed, H2 at ff_cold is -31.16 dBc against the -32
       dBc budget.
     - margin on row 5
     - No change of the load was adopted. With the gate resonator, H2 is -34.0 dBc at ff_cold and
       H3 -32.0 dBc at ss_cold, both within -32 dBc.
     - ``h2`` and ``h3`` at every corner; ``load_h2``
   * - 33
     - A divider that holds gate1 at VDDD / 2 in standby within a 10 uA budget settles in about
       0.7 us. VDDD rising with EN low and the drive on then put 1.61 V on MP1's gate-drain at
       ss_cold, and a short case started from ``op`` cannot see the slow node.
     - row 3 at power-up
     - No divider. Gate1 keeps its feedback rppd to out1 in standby, and the footer turns on
       slowly instead. The ``standby`` bench starts from the unpowered state, ramps VDD and VDDD
       over 100 ns with EN low and 0 dBm on and raises EN 145 ns after the ramp. The first
       inverter peaks at 1.29 V and every sg13_lv device at 1.40 V (ff_cold).
     - ``standby_vgs_lv``, ``standby_vgd_lv`` at every corner
   * - 34
     - A transmission gate on out1's side of the feedback rppd moved gate1's average under drive
       by 5 to 10 mV at ss_hot and ss_cold and the on-time at ss_hot by 1.5 points.
     - VG settling row; PAE at ss_hot
     - Nothing is in series with MN1, MP1 or the feedback rppd. Gate1's average under drive
       moved by 0.4 mV or less at tt and ss_hot, and its self-biased point by 0.02 mV or less.
     - ``vg_settled`` (1.05 mV or less), ``startup`` and ``pa`` at every corner
   * - 35
     - A transmission gate at the trip point is nearly off at ss_cold (91 kohm for a 1/2 um
       gate), which took the start-up from 146 ns to 213 or 232 ns.
     - start-up; the loop's time constant
     - No switch at mid-rail in the loop. The start-up after VDDD ramps up now waits for the
       footer's gate, 202 to 280 ns over the corners, and the loop's phase margin is 83.9 degrees
       or more.
     - ``selfbias_startup``, ``selfbias_pm``; ``standby_en_to_drive`` (146 to 226 ns)
   * - 36
     - With a slow footer alone, EN rising with the drive on held GSW high for about 10 ns at
       ff_cold while out1 crossed the middle of the rail. An EN that drops for a moment while VG
       is up would hold M1 and M2 on for ten times the feed's L / R.
     - row 3 and the stage's survival in a fast EN toggle
     - The park of GSW at the skewed stage is lifted only when ``footgate`` passes 0.54 to 0.58
       VDDD, and a NAND with EN parks GSW as soon as EN falls. The ``standby`` bench drops EN
       for 10 ns from full drive with VG up. The longest GSW pulse with VG above 0.5 V is an
       ordinary drive pulse, 0.24 ns at most.
     - ``standby_gsw_high`` at every corner
   * - S5
     - With MPEN still on EN, out1 floated to 1.435 V at ff_cold when EN rose, because the
       coupled swing of gate1 lifts it above VDDD once MPEN lets go and the footer is still weak.
     - row 3 at EN rising
     - MPEN's gate comes from ``footgate`` (note on out1 above VDDD).
     - ``standby_vgs_lv``, ``standby_vgd_lv``
   * - S6
     - The park header in series with MP2 shortened the on-time by 2 to 6.5 points and took
       PAE at ss_hot to 25.5 %.
     - row 2 at ss_hot; H3 at ss_cold
     - MP2 16 um under a 48 um header (note on the park header).
     - ``pae``, ``h3`` and the on-time printed by ``pa``
   * - S7
     - With the park lifted at once, the gate resonator rang GSW up to 1.43 V at ff_cold at the
       first pulses.
     - 1.4 V budget of row 3
     - The park lifts over about 10 ns through a weak NAND pull-down into 0.15 pF (note on the
       switch-gate overshoot), 1.40 V.
     - ``standby_vgs_lv``
   * - S8
     - The drawn driver's inner nets carry 1.4 to 7 times the estimated wire loads, which cut
       the on-time by 1.5 to 3 points and the output at ss_hot to 9.73 dBm.
     - 10 dBm budget of row 1 at ss_hot
     - MP3 from 17 to 14 um delays GSW's fall (note on the extracted driver's on-time), 10.01
       dBm at ss_hot.
     - ``pout``, ``pae``, the on-time printed by ``pa``, ``gsw_on_time`` of the drawn driver
   * - S9
     - A narrower MN2 (9 um), tried for the same on-time, moved the skewed stage's trip above
       out1's idle point at ss_cold, so that GSW idled at 1.1 V with EN high and VDD drew 104 mA.
     - project rows ``idle_gsw`` and ``idle_vdd`` at ss_cold
     - Not adopted. The skewed stage keeps MN2 at 12 um, and the on-time is set at the
       predriver, which has no part in the idle park.
     - ``idle_gsw``, ``idle_vdd``, ``idle_gsw_mismatch``
   * - S12
     - H3 -28.0 dBc at ss_cold_bcs: the cold slow switch leaves most H3 at the drain, the 3f0
       tank sits at 7.94 GHz.
     - row 5
     - Lm 2.0 nH, tank at 7.35 GHz (note on H3 with best-case passives).
     - ``h3`` at ss_cold_bcs
   * - S13
     - An undecoupled bond wire on VDDD puts the sg13_lv devices over 1.5 V at ff_cold.
     - row 3 in the chip
     - The datasheet asks for decoupling at the pins.
     - none, the benches use ideal supplies
   * - S14
     - A stop near the source's negative peak holds GSW on 0.40 ns, so M2 sees 4.05 V at ff_cold_wcs.
     - row 3
     - An on-time limit in pa_driver cuts that pulse to 0.28 ns, so M2 sees 2.59 V.
     - ``vgd_hv``, ``standby_gsw_high``, ``standby_en_to_drive``

Review of the band
------------------

The plan's section on the band was read against the signed-off design by one reviewer with two
scratch runs (rows 37 and 40 to 42, numbered as in the plan's design review). The change that
the retune then made to the stage, the capacitor at ``mid`` removed, was read by another
reviewer who had no part in it, with scratch runs of the amplifier at ss_cold, ff_cold, ss_hot
and the ff_hot_res_wcs crossing, harsher stops and restarts, 3:1 VSWR at ff_cold and the model
at tt (rows B1 to B3). That reviewer did not run the ``pa`` deck at tt and ss_cold, the mismatch
samples or the transitions. Rows S10 and S11 were found by this project in the retune's own
runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 37
     - At ss_hot PAE is 26.08 % at 2.400 GHz, 25.49 % at 2.44 GHz and 24.90 % at 2.4835 GHz
       with the output near 9.98 dBm, and M1 and M2 lose 17.0 to 18.1 mW.
     - misses row 2 in a third of the band
     - The ``band`` bench runs the amplifier at full power at 2.4835 GHz at every corner, with
       project rows at the specification's limits. The retune (note on PAE over the band)
       removes the capacitor at ``mid`` and moves the load's tanks.
     - ``band_pout``, ``band_pae`` and the other band rows; ``make band-record``
   * - 40
     - ss_cold at 2.4835 GHz gives H3 of -31.03 dBc against the -32 dBc budget, because the 3f0
       tank falls to 6.89 GHz at cap wcs. The band runs started VG 17 to 19 mV under its
       settled value.
     - H3 budget; row 5 holds by 1 dB
     - The band bench presets VG as the ``pa`` deck does, and its ``band_vg_settled`` row holds
       it at every corner. The 3f0 tank now has a 2.0 nH coil (row S12), and H3 meets the budget at
       every corner.
     - ``band_h3`` and ``h3`` at every corner; ``band_vg_settled``; the band record
   * - 41
     - The three ss_hot points lie on a line, so the optimum is not shown to sit below the band,
       and part of the loss grows with frequency. Centring alone gives about 25.7 %.
     - the 26.5 % budget out of reach by centring
     - The sweep from 2.2 to 2.6 GHz showed no optimum and 1.35 points lost each 100 MHz.
       Centring gained 0.4 to 1.9 points but broke H2 at cap bcs. Of the stage's own levers, the
       capacitor at ``mid`` gave most at no cost in the stress, and was removed (29.1 to 27.8 %
       across the band at ss_hot in scratch runs). The resonator at ``mid`` (30.7 %) is not
       adopted, because its stop overshoot is unsolved, so ``pa_core`` needs no ``mid`` pin.
     - the note on PAE over the band; ``band_pae``, ``pae``
   * - 42
     - The 2f0 trap moved to 4.88 GHz gives H2 of -32.37 dBc at ff_cold and 2.400 GHz, and about
       -30.6 dBc at the ff_hot_res_wcs crossing. The MIM spread moves the trap by more than the
       band's span at 2f0.
     - H2 budget at a crossing
     - The two 2f0 resonators are staggered, the trap at 4.73 GHz for the bcs corners at
       2.400 GHz and the series tank at 4.85 GHz for the wcs corners at 2.4835 GHz. Every
       candidate was run at ff_cold and at the crossing at 2.400 GHz and at ss_hot at 2.4835 GHz.
     - ``h2``, ``band_h2``; ``make crossings``, which runs the band bench too
   * - S10
     - The band bench put VG 6 to 32 mV from its settled value at carriers where 10 ns is not a
       whole number of periods, because VG's ripple entered the settling windows.
     - false fail of ``band_vg_settled``
     - The settling windows are whole periods of f0 (note on the VG settling windows).
     - the test "VG ripple at 2.4835 GHz leaves the settled value in place"
   * - S11
     - The staggered load of the second attempt (trap 4.73 GHz, tank 5.06 GHz, feed 4.3 nH, Cs
       3.83 pF) signed off, but gave H2 of -30.7 dBc at the ff_hot_res_wcs crossing.
     - H2 budget; 0.7 dB from row 5
     - The feed and Cs went back to their first values and the tank to 4.85 GHz, -32.1 dBc at the
       crossing in scratch runs.
     - ``make crossings``
   * - B1
     - Without the capacitor at ``mid``, H3 at ss_cold is -31.54 dBc at 2.400 GHz and -31.40 dBc
       at 2.4835 GHz against the -32 dBc budget. Putting the 0.75 pF back gives -32.65 dBc at
       2.400 GHz but takes PAE at ss_cold from 36.3 to 34.2 %, and C3 alone does not recover it.
     - H3 budget; row 5 holds by 1.4 dB
     - The capacitor stays out, because it costs about 1.2 points of PAE at ss_hot at the band
       top for each 0.3 pF. The 2.0 nH match coil of row S12 meets the budget at ss_cold.
     - ``h3`` and ``band_h3`` at every corner; the band record
   * - B2
     - H3 at ff_cold and 2.400 GHz is -31.78 dBc (-32.00 dBc with 3 dB of overdrive), against
       -35.9 dBc before, because the smaller C3 puts the 3f0 tank well above 7.2 GHz at cap
       bcs. C3 of 15.59 um gives -33.74 dBc there.
     - H3 budget
     - No place of the tank with a 1.33 nH coil meets -32 dBc at both ends of the MIM spread.
       The 2.0 nH coil of row S12 does.
     - ``h3`` at ff_cold; ``make crossings`` (overdrive)
   * - B3
     - At the ff_hot_res_wcs crossing ``mid`` reaches 1.385 V at the drive start and at a
       restart, against 1.161 V with the capacitor, 15 mV under the 1.4 V budget, while M1's
       gate-drain voltage stays at 1.30 V.
     - margin of row 3 at a crossing
     - None needed: the rating applies to M1's gate-drain voltage, which the stress scan holds at
       every corner and crossing; the worst sg13_lv figures (1.417, 1.426 and 1.465 V) are those
       of the design before the change and come from M1 at a start with VG at 0 V and from the
       driver.
     - ``vgd_lv`` at every corner; ``make crossings``
