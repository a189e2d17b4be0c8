Design review
=============

The plan was read in independent passes, each looking for one kind of failure, and later
by a second pass over the plan and the specification. Each fault that held is listed here
with its failing case, the fix, and the test or run that covers it. A bench figure runs in
CI through ``signoff run``. A recorded run is a make target whose last result is kept in
``doc/runs/``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A thin-oxide input pair leaks picoamperes of gate current into the pseudo-resistors,
       which sets f_low near 100 Hz and adds shot noise above 5 uVrms.
     - Blocks band_low, gain, noise
     - The pair is sg13_hv_pmos, listed as a departure in the datasheet.
     - Recorded run ``make gate-current`` (gate current of one input device at fast, on the
       schematic, in ``doc/runs/gate_current.txt``), ``ac`` and ``noise`` rows at fast.
   * - R2
     - The t = 0 operating point was taken in normal mode at code 00000, so the search
       cleared every bit.
     - Blocks dc_error
     - Every control's zero level is the trim state, and S_p and S_m hold xp and xm at vcm
       through the search.
     - ``dc_error`` row at five seeds, recorded run ``make startup-codes`` (operating point
       at code 00000 and at 11111 must give the same code).
   * - R3
     - A strobe on the edge that loads the next trial registers the previous comparison.
     - Blocks dc_error, trim_cycles
     - Strobe on the falling edge inside cycle 4, register on the next rising edge.
     - Logic testbench ``make logic-test`` checks each bit against the sign at its own
       strobe, ``trim_cycles`` row.
   * - R4
     - Closing the loop with the residual on xm steps out by about 100 times the residual.
     - Blocks a budget
     - One settle cycle as a unity follower before normal mode.
     - ``startup`` prints out - vcm at 1, 10 and 100 ms after normal mode begins.
   * - R5
     - The search cannot trim leakage that takes tens of seconds to build up.
     - Blocks dc_error on silicon
     - No such claim is made. The switches preset xp and xm, and leakage has its own budget.
     - Recorded run ``make startup-ramp`` (supply ramp, xp and xm from 0 V, fast corner).
   * - R6
     - Noise and current budgets missed the loads, mirrors and the DAC's common-mode current.
     - Blocks noise, supply
     - Budget lines added, and the noise bench prints each device's share.
     - ``noise`` log lists every device's share, ``supply`` row, recorded run ``make headroom``
       (vds - vdsat of T7 and T8 at slow, codes 0, 16 and 31).
   * - R7
     - One pseudo-resistor element gives about 1.4 % HD3 at slow.
     - Blocks thd
     - Four series elements with gate and well at the midpoint of fb and vcm, so the
       element conducts as an odd sinh of the swing.
     - ``thd`` row at slow and fast.
   * - R8
     - The startup bench with a 10 Hz tone took about 27 minutes.
     - Blocks CI
     - The clock stops after done, and a 100 Hz tone is measured over three periods.
     - Run time of one startup run at typical is in the README.
   * - R9
     - The search can leave a whole step, and a 1.2 mV step leaves little of 1.5 mV.
     - Minor
     - LSB of 0.7 to 1.0 mV at every corner.
     - ``trim`` prints ``lsb_mv`` and ``mid_step_lsb``, ``trim_reach`` row.
   * - R10
     - Off switches on xp and xm can leak as much as the pseudo-resistor conducts.
     - Blocks band_low at fast
     - S_p and S_m are thick-oxide NMOS in their own p-well, with the gate at vss and
       the body on the far terminal.
     - ``switch_leakage`` row (``feedback_pr``, fast), ``band_low`` row at fast.
   * - R11
     - Headroom of the thick-oxide pair at slow, 1.08 V.
     - Checked
     - vcm is 0.38 V. The pair is four 400/1 um devices, which need 0.59 V of Vsg at slow.
     - Recorded run ``make headroom`` (vds - vdsat of the tail, the pair, T8 and T10 at slow,
       out = vcm +- 0.1 V), ``thd`` row at slow.
   * - S1
     - The settle follower sees about 24 pF, so mirror poles near 100 kHz would leave it
       20 to 30 degrees of phase margin, and no bench checked it.
     - Blocks dc_error
     - The loop bench runs the settle state too, at every corner, against the same
       60 degree limit. The PMOS mirror is thick oxide, which keeps its pole high at low
       1/f noise.
     - ``stability_settle`` row (``loop.phase_margin_settle_deg``).
   * - S2
     - Every binding row can pass on a schematic core while an extracted core adds
       capacitance to Cf and misses the gain limit.
     - Blocks every binding row
     - The core is drawn (``layout/core.tcl``), and its ``layout`` key in the channel's
       configuration puts the extracted core (capacitance only) into every channel bench at
       the same corners, seeds and limits. The core's own configuration of kind analog
       judges DRC, LVS and its open-loop gain.
     - Every row of ``signoff/orpecgamp.toml``, ``signoff run signoff/core.toml``.
   * - S3
     - Well leakage of the pseudo-resistors to the substrate was missing from the netlist,
       so dc_error could pass while silicon misses it.
     - Blocks dc_error on silicon
     - No well sits on xp, xm or inside the feedback chain. Each well on a high-impedance
       node carries the kit's n-well to substrate junction of its estimated area.
     - ``leakage_error`` row (``feedback_pr``, fast, 70 C, 8 seeds, limit 0.2 mV): the DC
       current of every junction and off switch into xp and xm, times that node's resistance.
       ``dc_error`` is read in the settle state, which shorts the feedback pseudo-resistor,
       so it does not contain this part.
   * - R12
     - At fast a continuous 2 mV peak-to-peak, 100 Hz input moved the mean of out - vcm
       from 0.40 mV to 4.01 mV in 390 ms, still rising. S_m's body junction on fb and the
       feedback pseudo-resistor's well on the midpoint of fb and vcm rectify the output
       swing into xm.
     - Blocks dc_error on silicon
     - S_m is the inner half of a T whose middle node sits at vcm in normal mode, so S_m
       holds no voltage while out swings. Each element of the feedback pseudo-resistor has its
       own well, with gate and well on a tap at its own midpoint, so its conduction is odd and
       its junctions swing an eighth of the output (``doc/failures/rectified-shift.md``).
     - ``rectified_shift`` row (``rectify``, every corner, at most 0.5 mV). Recorded run
       ``make rectify-long`` (``doc/runs/rectify_long.txt``) on the closed channel at fast
       and slow, see R22 and R32.
   * - R13
     - The generator of the feedback netlist sat in another folder than its output.
     - Minor
     - ``circuits/gen_feedback.py`` sits beside ``circuits/feedback.spice``, whose first line
       says that it is generated.
     - ``tests/scripts/test_gen_feedback.py`` regenerates the netlist and fails on any
       difference.
   * - R14
     - The latch's ``.nodeset`` is ignored in every hierarchy, and its comment claimed a fix.
     - Minor
     - The line and its comment are gone. The benches' early strobe sets the latch.
     - ``supply`` row (a metastable latch draws about 36 uA).
   * - R15
     - The planted fault's patch carried the context of an earlier OTA.
     - Minor
     - The patch was cut against the current ``circuits/ota.spice``. Once the core ran from
       its extracted layout, a fault in the OTA's schematic no longer reached any bench, so
       the planted circuit fault now halves the input capacitor arrays of the feedback
       block, which stays schematic.
     - The ``faults`` check of ``signoff run`` (``function_typical``).
   * - R16
     - Noise had 10 % margin at fast (4.48 uVrms against 5).
     - Budget
     - T2, T4, T6 and T8 went from 80/16 um to 105/21 um and T5, T7 from 120/8 um to
       156/10.4 um, each about 1.7 times the gate area at the same W/L.
     - ``noise`` row at every corner, against the budget of 4.0 uVrms.
   * - R17
     - A pseudo-resistor with its well or gate on a fixed node conducts evenly in the swing,
       and the output shifts by 15 to 20 mV before its mean current is zero.
     - Blocks the DC shift and THD budgets
     - The element's gate and well stay odd in the swing, on taps of an rhigh string that a
       unity follower of fb drives to vcm. The string follows at any frequency, where the
       earlier divider of pseudo-resistor pairs (0.66 TOhm a pair at slow) stood still at
       10 Hz. The follower's gain error is under 0.2 % at every corner.
     - ``rectified_shift`` and ``thd`` rows at every corner.
   * - R18
     - The larger loads and mirrors of R16 put more capacitance on the trim nodes, and the
       settle follower at slow fell from 66.9 to 53.5 degrees of phase margin.
     - Blocks a budget
     - Six 2.4 pF units behind 118 kOhm of rhigh and a minimum switch load out in the settle
       state alone, which puts a zero below the mirror's pole. This was first blocked by the
       normal-mode operating point at slow, which the benches' operating-point aids now find
       (``doc/failures/settle-load-phase-margin.md``).
     - ``stability_settle`` row at every corner.
   * - R19
     - A row bench that probes a device inside the core errors once the core is extracted,
       which voids the rows of that bench.
     - Blocks gain and band
     - Row benches probe nets only. The gate-current probe of R1 moved to a recorded run on
       the schematic.
     - The ``ac`` rows with the core's layout in place, ``make gate-current``.
   * - R20
     - The search ended on the last code whose offset is still positive, so its residual was
       one-sided and reached a whole step.
     - Blocks a budget
     - One more DAC unit goes to the left load while run is low, which shifts every decision
       by half a step and centres the residual.
     - ``dc_error`` row at every corner and five seeds.
   * - R21
     - dc_error was read in the settle state. In normal mode the pseudo-resistors set the DC,
       and with their conduction left to subthreshold leakage they reached 2.3 POhm at slow,
       so attoamperes into xp and xm moved out by up to tens of mV under mismatch.
     - Blocks dc_error at slow, in normal mode
     - The pseudo-resistors have a conductance set by a replica servo (2.5 to 4.5 TOhm over
       the corners), and dc_error is read at the normal-mode operating point at the search's
       code. Newton is helped there by a released aid (``benches/op_release.inc``), whose last
       point leaves 1e-30 S across xp and xm. The settle-state residual is printed beside it.
     - ``dc_error`` row at every corner and five seeds, ``tests/scripts/test_op_release.py``
       on a case with a known answer.
   * - R22
     - The tap string of the feedback pseudo-resistor runs from the follower of fb to vcm,
       while xm and fb sit at vcm plus the search's residual in normal mode. The wells sit off
       their elements' midpoints by amounts that differ along the chain, the chain's
       conductance becomes uneven, and under the swing the wells leave the midpoints in phase
       with the signal.
     - Blocks rectified_shift
     - Each inner node of the chain sits on 0.5 pF to the string's point at its own
       fraction, so above about 0.5 Hz the capacitors divide the swing along the chain and
       a static offset of the taps changes the conductance without making it rectify
       (``doc/failures/tap-drive-mismatch.md``).
     - ``rectified_shift`` row with xm and out held at -0.8 and +0.8 mV of residual.
   * - R23
     - switch_leakage was judged at fast alone, while at slow the model's 1 fS across S_m was
       more than the pseudo-resistor's conductance.
     - Blocks dc_error at slow
     - The pseudo-resistor of set conductance is at most 4.5 TOhm, and the row runs at every
       corner.
     - ``switch_leakage`` row at every corner.
   * - R24
     - A 20 mV differential electrode step blanked the channel for minutes at typical and
       slow, since tau = R Cf reached hundreds of seconds.
     - Blocks use case 1 in practice
     - tau = R Cf is 0.45 to 1.0 s over the corners.
     - ``recovery`` row (out back within 1.5 mV within 10 s, every corner, three seeds),
       and ``band_low_floor`` (f_low at least 0.1 Hz).
   * - R25
     - The output right after the search carries the switches' charge and had no limit.
     - Blocks a budget
     - A row of its own.
     - ``dc_after_search``, ``dc_after_search_10ms`` and ``dc_after_search_100ms`` rows,
       |out - vcm| at 1, 10 and 100 ms after the search, every corner and five seeds.
   * - R26
     - model_agreement compared two settle-state readings and read zero whenever both searches
       ended on one code. Gain and band were typed in from an earlier run.
     - Blocks use case 4 in substance
     - The model carries a normal-mode leakage term, extracted from the normal-mode points at
       the codes beside the chosen one. The agreement compares the model's normal-mode output
       after its own search with the channel's normal-mode operating point, and gain and band
       come from an ac analysis in the same session.
     - ``model_agreement`` row, three seeds at every corner, and ``tests/scripts/test_model.py``.
   * - R27
     - The startup bench claimed that nothing draws DC current from xm or xp in normal mode.
     - Minor
     - The comment went with the change of reading in R21.
     - Reading of ``benches/startup.sp``.
   * - R28
     - The resistance window at fast is narrow: the leakage row sets the top near 4.2 TOhm
       and the noise budget the bottom near 1.9 TOhm.
     - Blocks leakage_error or the noise budget
     - The control current comes from three weak-inversion steps of the bias block and rises
       with temperature, so the feedback pseudo-resistor reads 2.5, 3.2 and 4.5 TOhm at fast,
       typical and slow without mismatch.
     - ``feedback_pr`` bench (pr_tohm_0 at every corner), ``leakage_error`` at fast with eight
       seeds, ``noise`` row.
   * - R29
     - A gate a control voltage below its tap has no headroom at slow, and a diode replica near
       Vgs = 0 at fast conducts only part of its forward current.
     - Blocks thd and rectified_shift at slow
     - The elements are thick-oxide NMOS devices in isolated p-wells on their taps, with the
       gate a shifter's drop above the tap. The replica is servoed at a drain voltage of 0.2 V
       or more, so it stays saturated at fast, and every shifter copies the servo's shifter.
       The failures met on the way are in ``doc/failures/pseudo-resistor-servo.md``.
     - ``thd`` and ``rectify`` rows at slow, the resistance at fast from ``feedback_pr``.
   * - R30
     - Offsets of the tap drive move the wells off their midpoints like the residual of R22.
     - Blocks rectified_shift at mismatch seeds
     - The inner nodes' hold capacitors of R22 set the division of the swing, so the
       mismatch of the elements, shifters and string no longer moves the wells in phase with
       it. Buffers of the inner nodes were tried first and left the operating point
       unsolvable (``doc/failures/tap-drive-mismatch.md``).
     - ``rectified_shift`` row at two seeds and both signs of residual at every corner.
   * - R31
     - A step on the electrodes leaves a tail of a (1 - R_f/R_in) on out, decaying with the xp
       pole R_in (Cin + Cf), 80 s at 4 TOhm.
     - Blocks the recovery row
     - Both chains are drawn alike from one element, shifter and source, and share the
       servo. No restore cycle.
     - ``recovery`` row at every corner and three seeds.
   * - R32
     - The closed channel's shift cannot be read accurately within CI.
     - Blocks the CI budget
     - The closed channel stays a recorded run at a 12.5 us step over five time constants,
       at fast and slow. The CI row is the feedback block's bench.
     - Recorded run ``make rectify-long`` (``doc/runs/rectify_long.txt``).
   * - R33
     - As S_p and S_m open, xp and xm keep their noise, and the rows after the search read
       noiseless transients.
     - Misstates dc_after_search
     - The documents state that this noise fails those rows' 1.5 mV.
     - None run; pending row ``after_search_noise``.
