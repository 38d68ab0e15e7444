Design review
=============

The plan of hinge-e was read by reviewers who had no part in it and worked concrete cases
through it by hand. Each row below is a fault that they showed, with its failing case, how
severe it is, what the design does about it and the test or run that covers it. Rows 9 and
10 came from a second reading of the plan. Rows 11 and 12 were found in the first
simulations of the output stage and are kept here because they change the architecture.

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
   * - 9
     - With EN high and no drive, GSW may idle high. M1 and M2 then conduct about 200 mA
       through the choke, and the first turn-off after drive starts spikes the drain, which
       figures from the last 10 cycles miss.
     - binding row 3, supply
     - GSW must idle low with EN high and no drive. Stress peaks are taken from t = 0 of
       every run.
     - ``idle_gsw`` and ``idle_vdd`` at every corner and ``idle_gsw_mismatch``; stress
       figures of ``pa`` from t = 0
   * - 10
     - M2's gate-drain stress is not measured with drive at intermediate codes, where VG is
       near 1.4 V and the drain still peaks near 4.7 V at ff_cold.
     - binding row 3
     - ``pa`` drives the amplifier at codes 4, 8 and 12 as well, at every corner.
     - ``vgs_hv`` and ``vgd_hv``
   * - 11
     - H3 at the load is -26 dBc with the trap alone (scratch run of the output stage's
       schematic with an ideal gate pulse at tt), because the trap is inductive at 3f0.
     - binding row 5
     - A cap_cmim across the match coil makes it a tank at 7.2 GHz, which is inductive at the
       carrier and blocks H3.
     - ``h3`` at every corner
   * - 12
     - With M1 off, ``mid`` follows the drain through M2 up to about VG minus 0.55 V (scratch
       runs of the output stage's schematic at tt), and the
       charge that it takes bends the drain waveform. A ZVS tuning then delivers too little
       power, while the efficient tuning turns on at a high drain voltage.
     - binding row 4
     - Open. The first cut is tuned for power and PAE, and the zero-voltage-switching row
       stands on the pending list with its figure.
     - ``zvs`` at tt
