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
       ``make rectify-long`` (``doc/runs/rectify_long.txt``): the closed channel at fast
       settles 0.69 mV from its still level (4.78 mV before), above the limit and above the
       bench's figure, for a reason not found yet; it stands in ``signoff/pending``.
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
     - dc_error is read in the settle state. In normal mode at slow the pseudo-resistors
       reach 2.3 POhm, and the 12 to 25 aA that the operating-point aids carry at xp and xm
       move the output: at code 16 without mismatch out sits -2.04 mV from vcm in normal mode
       against -0.38 mV in the settle state. The T puts S_m's off conductance from xm to vcm,
       and the model's fixed 1 fS between drain and source alone is over twice the
       pseudo-resistor's conductance at slow, which scales the residual offset as well.
     - Blocks dc_error at slow, in normal mode
     - Not fixed. A pseudo-resistor biased to a set conductance at every corner would cut
       the resistance at slow a hundredfold. The normal-mode point is recorded at each corner.
     - Recorded run ``make normal-dc`` (``doc/runs/normal_dc.txt``), and ``normal_mode_dc`` in
       ``signoff/pending``.

   * - R22
     - The tap string of the feedback pseudo-resistor runs from the follower of fb to vcm,
       while xm and fb sit at vcm plus the OTA's residual offset in normal mode (-0.44 mV at
       fast, code 16). Every element's gate and well then sit off the middle of its channel,
       and its conduction is no longer odd in the swing. The closed channel at fast under a
       continuous 2 mV tone settles 0.92 mV from its level without it, and the rectify bench,
       which holds xm and out at vcm, reads 0.32 mV.
     - Blocks rectified_shift in the closed channel
     - Not fixed. The string's bottom must follow the DC of xm, for example through a second
       follower with a thick-oxide input on xm, and the rectify bench must hold xm and out
       at the worst residual.
     - The rectify bench at a residual of -0.44, 0 and +0.44 mV (0.48, 0.32 and 0.17 mV), a
       closed-channel probe with the string's bottom on an ideal buffer of xm (0.14 mV against
       0.69 mV at the 50 us step), the closed-channel step study in ``doc/failures/rectified-shift.md``, and ``rectify_long``
       in ``signoff/pending``.
