Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below came with a failing case worked by hand. A second review of
the plan added cases 10 and 11, and a third, after the first cut, cases 12 to
18. Cases 12 to 14 were measured on the first cut's schematics, and 15 to 18
concern the model and the recalibration. The table
keeps the case, what it would have cost, what was done, and the run that covers
it. Runs named ``doc/runs/...`` are recorded by ``make runs``, ``make
crossings``, ``make loop-mismatch``, ``make budget`` and ``make records``. The
others run in CI through ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A calibration integrator of 0.1 mS or more against a 20 pF hold
       capacitor crosses over near 30 kHz with about 260 degrees of lag, so
       out rings rail to rail and the hold edge samples a random point.
     - loop unstable
     - cal_ota has a gain near 5 and cal_hold divides its output currents, so
       the effective transconductance into C_H is in the nS range and the
       loop crosses over between 40 and 400 Hz.
     - cal_loop at three corners; calibrate with +2 mV and -2 mV forced at tt
       and slow_cold, counting crossings of vref by more than 50 mV
       (doc/runs/calibrate_*.txt).
   * - 2
     - ngspice's default gmin (1 pS) leaks 1 pA at 1 V from each hold node, and
       a 1 TOhm tie moved the held pair by 0.26 V at fast_hot, so drift
       measured gmin and the held benches ran on a railed chain.
     - figures wrong
     - Every bench that holds charge sets gmin = 1e-15. The held benches tie
       the hold nodes through 1 GOhm in series with 1e12 H and fail unless out
       is within 30 mV of vref.
     - gain, noise and psrr print held_error_mv and exit with an error past
       30 mV; drift at fast_hot at gmin 1e-15 and 1e-12
       (doc/runs/drift_gmin15_fast_hot.txt, drift_gmin12_fast_hot.txt).
   * - 3
     - Small bench sensors add about 1.5 mV of offset sigma, so the trim range
       is only about 2 sigma at slow_cold and some seeds hold at a rail.
     - row missed
     - The bench arrays are 630/12.6 um (about 8000 um2). The offset before
       calibration and the hold excursion as a share of the trim range are
       printed by calibrate.
     - offset_precal (20 seeds at tt) and cal_error_mismatch (20 seeds at
       three corners) in CI.
   * - 4
     - A PMOS trim pair cannot bias at 1.62 V, and an NMOS pair's tail leaves
       saturation for one sign, so one sign of offset trims only 0.3 to
       0.6 mV.
     - row missed
     - NMOS pair with a tail sink on each side and the degeneration resistor
       between the sources. v_mid is 0.9 V instead of 1.1 V, because the pair
       and its PMOS output mirror had no headroom with hold_p near 1.45 V at
       1.62 V.
     - calibrate at slow_cold with +2 mV and -2 mV forced
       (doc/runs/calibrate_plus2_slow.txt, calibrate_minus2_slow.txt);
       headroom bench.
   * - 5
     - R1 of 980 kOhm with the input gate capacitance puts a pole near 50 to
       80 kHz in each LNA's common-mode loop, which runs at the full GBW.
     - loop marginal
     - R1 = 245 kOhm, R2 = 10 kOhm, each pair in its own n-well tied to its
       tail.
     - lna_loop prints the differential and the common-mode phase margin at
       three corners.
   * - 6
     - A stacked-diode cascode for the array mirror needs more than the
       1.12 V available at slow_cold and 1.62 V.
     - row missed
     - Low-voltage cascode with its own self-biased gate voltage.
     - headroom bench at three corners, sens from 0.2 to 0.6 V and the hold
       difference over the trim range (doc/runs/headroom_slow_cold.txt).
   * - 7
     - A recalibration stores whatever input is present: with the 0.5 Hz
       chop, a calibration in the warm half stores 60 mV.
     - function wrong
     - Recalibration starts only while quiet is high and retries every
       0.25 s.
     - sequencer bench in CI (quiet gating and retry cases); readout on
       transistors at tt with interval code 2 and quiet low from the chop's
       opening to 1.45 s: the recalibration due at 1.07 s waited for the
       retry at 1.573 s, cal stayed low while quiet was low, and out was
       0.09 mV from vref after it (doc/runs/readout_recal_tt.txt, commit
       5d74322).
   * - 8
     - Long recalibration intervals let out drift to a rail (about 7 s at the
       drift limit).
     - function wrong
     - Interval codes 1 to 7 give 0.5 to 3.5 s (case 11). The datasheet gives
       the longest safe interval against temperature from the measured
       drift.
     - drift at tt, slow_cold and the fast process at -20, 27 and 70 C
       (doc/runs/drift_*.txt); model records at fast_hot, interval 7 and 1
       (doc/runs/model_record_*.txt).
   * - 9
     - Clock edges may force about 0.7 M time points, so the readout bench
       could push CI past 30 minutes.
     - CI budget
     - The readout bench prints its CPU time (cpu_s). It took 448 s alone at
       tt (signoff sim on the first commit's cells), but 533 to 654 s a
       corner in the CI runs of commits c1037ed, 82601ee and 2ed5833, past
       the 10 minutes in the first. The XSPICE
       digital clock that should then take over stops in d_cosim with a time
       reversal, so the analog clock stays and the miss is on the pending
       list (readout_cpu). CI as a whole took 15 minutes. On the extracted
       core it took 832 to 856 s a corner in the CI run of commit 18a37cd,
       where CI as a whole took 1127 s.
     - readout at three corners (doc/runs/readout_*.txt, five runs sharing
       the machine: 700 to 712 s).
   * - 10
     - The drift bench ran at zero offset, where the hold pair sits at one
       voltage and leakage cancels. With 2 mV of offset the pair is about
       0.2 V apart and a 5% leakage difference moves out by about 140 mV.
     - row passes wrongly
     - drift runs with +2 mV and -2 mV of offset and adds a stated 50 fA of
       leakage mismatch to hold_p; both runs print drift_mv.
     - drift at fast_hot in CI.
   * - 11
     - With quiet held high, intervals of 16 and 32 s leave out at a rail for
       half or more of each period at fast_hot, while ready is high.
     - function wrong
     - The recalibration interval must stay below the time in which the
       measured drift reaches the output range (about 8 s at the drift
       limit), so codes 1 to 7 give 0.5 to 3.5 s in 0.5 s steps.
     - sequencer bench in CI (the period of every code, measured in cycles);
       model record of a minute at fast_hot with interval 7 on the measured
       fast_hot parameters: out drifts about 150 mV between recalibrations
       and never nears a rail while ready is high
       (doc/runs/model_record_interval7.txt, commit 88861ae).
   * - 12
     - The array mirror's output devices (6/6 um PMOS at 1 uA) carry 82% of
       the noise power, 1.35 mV each at out, so the readout gives 2.1 uV
       input-referred at tt.
     - stretch missed, budget wrong
     - The array sources are 24/20 um (480 um2, thirteen times the area), and
       the trim_gm tails are wider. They now give 0.40 mV each at out, and
       the readout 0.86 uV at tt. Every array_bias and trim_gm device keeps at
       least 96.8 mV of saturation margin over the headroom sweep at
       slow_cold.
     - noise at three corners and noise_stretch at tt in CI, on the extracted
       core; the per-device totals at tt are in doc/design_notes.md.
   * - 13
     - The bench's iref returned its 50 MOhm to vss, so supply ripple never
       reached the bias as from an on-chip reference.
     - figures optimistic
     - iref's output resistance goes to vdd. On the first cells psrr moved by
       +0.04 to +0.07 dB only, since the ripple reaches both arrays alike.
     - psrr and psrr_mismatch in CI.
   * - 14
     - The trim range is the pair's full-steer limit (+/-2.86 mV at
       slow_cold), about 5 sigma of the offset spread.
     - row missed at 6 sigma
     - The trim tails and G_T went up by 1.25 together, with the degeneration
       at 0.8. Array B now takes half of each pair branch instead of a
       separate pedestal sink, which had cost 9 dB of psrr. Full steering
       gives +3.89 and -4.17 mV at slow_cold, 7.2 sigma of the 0.54 mV
       spread, and 8.3 and 9.2 sigma at tt and fast_hot.
     - calibrate at slow_cold with 3.23 mV (6 sigma) forced, both signs
       (doc/runs/calibrate_plus6sigma_slow.txt,
       calibrate_minus6sigma_slow.txt); headroom; cal_loop and drift in CI.
   * - 15
     - A model integrator written as +G_cal·(out - vref) runs away: hold_p
       reaches a rail about 4 ms into CAL, while an operating point and .ac
       still give the right gain.
     - function wrong, not caught
     - The model's integrator is -G_cal·(out - vref) with G_cal a positive
       magnitude, taken from cal_ota and cal_hold on transistors. The model
       bench calibrates the model from power-up at +2 and -2 mV and fails
       unless out is within 30 mV of vref 1 ms after the hold edge.
     - model bench at three corners in CI: the model calibrates to within
       0.05 mV of vref at both signs. A copy with the sign flipped sat 800 mV
       from vref and failed the bench (a scratch run, not recorded).
   * - 16
     - Hold leakage fitted from a short nominal transient is either near zero
       or the settling droop, so long model records are off by a factor of
       ten.
     - figures wrong
     - The model bench fits the differential leakage as a line through the
       currents into sources holding the pair at its +2 and -2 mV calibrated
       points, with the stated 50 fA added, and prints the model's 0.5 s
       drift (model_drift_mv) beside the drift bench's figure.
     - model bench and drift at fast_hot in CI: 19.6 and 22.6 mV on the
       model against 19.9 and 20.4 mV on transistors (CI run of commit
       18a37cd).
   * - 17
     - A recalibration retried every 0.25 s can be deferred without bound, so
       13 to 20 s of motion at fast_hot rails out while ready is high.
     - function wrong
     - ready falls once a recalibration is one interval overdue, until one
       has run.
     - sequencer bench in CI (the overdue rule, to the cycle); model record
       at fast_hot with 20 s of motion at interval 7: ready fell at 7.07 s,
       out reached the swing limit from 18.5 s with ready low, and ready rose
       after the recalibration at 22.07 s
       (doc/runs/model_record_motion_20s.txt, commit 88861ae).
   * - 18
     - An input arriving during a 62.5 ms recalibration is half stored,
       leaving out up to 46 mV off vref when the hand leaves.
     - function wrong
     - The recalibration CAL is 48 cycles (11.7 ms) while the power-up CAL
       stays 256, and a recalibration followed within 0.5 s by a fall of
       quiet is repeated once quiet returns.
     - sequencer bench in CI (the repeat window, and the model record below
       at typical parameters); model record at fast_hot with a hand step at
       1.085 s, as a recalibration starts: the recalibration was repeated at
       1.786 s and out then sat within 0.86 mV of vref
       (doc/runs/model_record_hand_at_recal.txt, commit 88861ae).

Fourth review: the built readout
--------------------------------

With every locked row met and lna_core drawn, three reviewers read the
circuits, benches, drawn core, model, sequencer, flow and datasheet, each by
hand with a few short runs of its own (cases 19 to 33). One reviewer then read
the plan for drawing the rest of the readout as four cores and one macro
(cases 34 to 38). Work that belongs to a later core is marked as such.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 19
     - The noise bench ran .noise with cal high and each hold node on 1 F to
       an ideal source, so it measured the calibrating state and cal_ota and
       cal_hold printed exactly 0.
     - figure from the wrong state
     - .noise runs in the held state of the gain bench (cal low, hold nodes
       on their ties), and the bench prints out - vref on the operating
       point of the noise run (noise_out_vref_mv). The op inside .noise
       missed that point at gmin 1e-15, so the noise run ties the hold nodes
       through 1 kOhm and 1e12 H at gmin 1e-12 (design notes).
     - noise at three corners (in CI).
   * - 20
     - CI calibrated only at zero forced offset, and hold_ms is the
       sequencer's count, not the loop's settling.
     - row passes wrongly
     - Project rows cal_error_offset and cal_settle calibrate with -3 and
       +3 mV forced. The post script finds when out enters and stays within
       30 mV of vref and prints settle_ms from the start of CAL and
       hold_margin_ms to the hold edge, which must be positive.
     - calibrate at -3 and +3 mV at three corners (in CI).
   * - 21
     - The drift bench's 50 fA was set against the net leakage of a hold
       node, an NMOS junction to vss less a PMOS junction from its well,
       which cancel in the model and need not in silicon.
     - margin overstated
     - The drift bench reads each switch junction's current on hold_p and
       hold_n from schematic copies of cal_hold that follow the readouts'
       hold voltages, and fails unless its mismatch term is at least the
       larger of 50 fA and 10% of their sum.
     - drift at fast_hot (in CI): junctions of 67 to 72 fA each, so the
       term stays 50 fA.
   * - 22
     - v_mid was 0.98 V at tt, and the headroom bench fixed v_mid at 0.9 V
       and swept the hold nodes only +/-0.3 V.
     - margin unverified
     - bias_gen's v_mid resistor is 892 um long (890 kOhm): v_mid is
       0.900 V at tt, 0.932 V at slow_cold and 0.835 V at fast_hot. The
       headroom bench takes v_mid from bias_gen and sweeps hold_p
       +/-0.35 V about it.
     - headroom at slow_cold, 1.62 V: 104.6 mV
       (doc/runs/headroom_slow_cold.txt); trim range at three corners
       (doc/runs/trim_range_*.txt).
   * - 23
     - Size comments disagreed with the devices (array_bias MN2, bias_gen
       R0, lna R1, subtractor M10, cal_hold M16).
     - documentation wrong
     - Every comment in cells/ was read against its device and rewritten
       from the device's values. res_high_po_0p35 simulates at about
       1 kOhm per um of length.
     - reading the cells.
   * - 24
     - The model took the current that a holding source feeds into a hold
       node as that node's leakage, the opposite sign of what the devices
       draw.
     - model wrong
     - i_leak = -(leak_p - leak_n) - 50 fA and g_leak = -slope.
     - model bench at fast_hot (in CI), model_drift_mv beside drift_mv; a
       model_fit test with a leak of known sign.
   * - 25
     - The model record ran on the model's tt defaults and its exit status
       was dropped.
     - check blind
     - The model bench runs the hand-step record at its own corner on the
       parameters it has just fitted, and fails on a failed check or on a
       record without a repeat (cal must rise within 2 ms of quiet's return
       when quiet fell inside the window). The model decks drive preset and
       cal from the bridge without buf_2.
     - model bench at three corners (in CI); record cost
       (doc/runs/model_record_cost_fast_hot.txt).
   * - 26
     - The error budget did not add up: offset read at out_a - out_b, a
       power sum 10% short, rejection rows on another reference.
     - figures inconsistent
     - The offset is read at out and divided by the held DC gain measured on
       each seed (972 to 1002), with mismatch on one block at a time, so
       the subtractor counts (26 uV sigma). The blocks' shares
       cov(block, total)/var(total) add up to 1, and each seed's sum of
       blocks meets the all-blocks offset within about 10 uV; the power sum
       (444 uV at tt) stays 9% under the all-blocks sigma (489 uV) through
       correlation over 20 seeds. The supply paths are phasors at the vdd
       pin, one for each block's supply and one for iref, and budget.tcl
       fails unless they sum to the whole-supply figure within 0.2%.
     - make budget (doc/runs/budget.md, offset_budget.txt,
       psrr_budget.txt, noise_budget.txt).
   * - 27
     - model_agreement compares only the 2 Hz gain, which a pole ten times
       off cannot move.
     - check weak
     - The model bench prints the model's -3 dB frequency beside the
       transistor held readout's, held by the project row model_bandwidth
       (at most 10%). The noise agreement follows from the fit and is no
       independent check.
     - model bench at three corners (in CI).
   * - 28
     - The reset test was blind to internal flags.
     - check blind
     - The reset bench also counts unknown registers of heron_seq (state,
       counters, request flags, synchronisers) in sequencer_reset.
     - sequencer_reset (in CI).
   * - 29
     - Nothing checked the common-centroid patterns, and a slip in a
       placement list still passes LVS.
     - check missing
     - scripts/centroid.tcl extracts each drawn core flat in Magic, forms
       the matched groups by their terminal nets (meas/centroid_groups.tcl) and
       fails unless each group's centroids coincide within 0.1 unit pitch.
       It found R1a and R1b 1.04 pitch apart in lna_fb, whose pattern was
       then changed. The planted slip tests/faults/lna_pattern_slip.patch
       swaps one row of the pair pattern, which LVS passes and the check
       fails.
     - make centroid and tests/centroid.test (in CI).
   * - 30
     - The pair wells of lna_core have no vss substrate ring and the
       resistors no guard ring.
     - rejection at risk
     - Later, with the macro.
     - not run yet.
   * - 31
     - Loop stability was shown only on the schematic with estimated inner
       loads.
     - check missing
     - lna_core_loop is lna_core drawn by the same script with its out
       wires cut between follower and string, and lna_loop_core breaks
       both loops there on its extraction. lna_loop's inner loads are the
       extracted values.
     - lna_loop_core at three corners (in CI, project row
       lna_stability_core).
   * - 32
     - A pair's two gate buses lie on different layers.
     - matching
     - Later, with the macro.
     - not run yet.
   * - 33
     - The rejection budget ran without mismatch.
     - budget blind
     - The rejection budget also runs 20 seeds at each corner with each
       block's mismatch alone. At slow_cold, seed 18 (69.8 dB with every
       block), lna_core's mismatch alone gives 73.6 dB and array_bias's
       91.6 dB: the ripple comes in through the bias currents of array_bias
       and bias_gen and the LNA pair mismatch turns it differential.
     - make budget (doc/runs/budget.md, psrr_budget.txt).
   * - 34
     - LVS fails on an ideal element, and the undrawn leaves held 27
       estimated wire loads.
     - sign-off blocked
     - cal_ota, cal_hold, trim_gm and the top netlist's cal nets lost their
       loads; cal_loop takes them from benches/lib/cal_loads.spice. One
       capacitor unit (50 x 50 um, four a capacitor) in schematic and
       layout.
     - cal_core LVS (in CI).
   * - 35
     - Once the macro has a layout, a fault patched into the top netlist no
       longer reaches a simulation.
     - check lost
     - Later, with the macro. Until then cal_ota_inputs_swapped swaps out
       and vref at the cal_core instance of the top netlist.
     - faults of heron (in CI).
   * - 36
     - CI grows past 30 minutes with more configurations and larger
       extractions.
     - CI budget
     - The configurations run side by side, and the readout and drift
       benches (and so cal_drift) stop clk 10 ms after the hold edge.
     - readout at tt with the clock stopped and running to the end: the
       same figures, 458 against 739 s of CPU
       (doc/runs/readout_tt.txt, readout_clock_running_tt.txt).
   * - 37
     - The 1 MHz arithmetic was wrong and the macro area collides with a
       dummy ring round 40 pF.
     - plan wrong
     - Later, with sub_core. The hold capacitors are one interleaved
       pattern with narrow dummy strips.
     - not run yet.
   * - 38
     - cal_drift closed the loop through an ideal amplifier, and the
       capacitors are 17.8 pF at fast_hot.
     - bench unreal
     - cal_drift is the drift deck itself, run in cal_core's configuration
       with cal_core extracted and every other block on its schematic.
     - cal_drift at fast_hot (in CI).

Fifth review: cal_core drawn
----------------------------

One reviewer read the work that drew cal_core and repaired cases 19 to 38,
with a few short runs of its own (cases 39 to 43). One reviewer then read the
plan for the zone partition, the re-biased zone and the four-zone sensor
(cases 44 to 48). The readout is now one zone (heron_zone) beside a shared
core (bias_ref and cal_ota), and cal_core is drawn again without cal_ota.
Cases 44, 45 and 47 belong to the four-zone sensor and are taken up with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 39
     - cal_core's centroid check named only the hold capacitors, the
       switches and trim_gm's pair, so a slip in cal_hold's mirrors or
       class-AB pair or in trim_gm's tails passed.
     - check blind
     - A group for every matched set of cal_hold (replica, push, pull and
       output mirrors, class-AB pair) and of trim_gm (pair, tails, tail
       ratio), nine in all, each at 0.000 pitch. A second planted slip
       swaps two units of the output mirror (D A B A B D), which the check
       fails at 1.000 pitch while LVS still matches. cal_ota's pair and
       mirrors go with shared_core.
     - centroid check and its tcltest (in CI).
   * - 40
     - The model's hold leakage could take either sign and every model row
       was still met, and model_bandwidth hardly saw the subtractor pole.
     - check blind
     - The model bench prints the signed move of out over 0.5 s of hold
       from the +2 and -2 mV calibrated points for the model and for the
       transistors (a hold from the tied calibrated point in the same
       bench), and model_hold_move holds them within 25% of the
       transistors' move or 3 mV. model_phase holds the phase at 10 kHz
       within 5 degrees. At the three corners the model
       moves 10 to 36% of its allowance off the transistors and its phase
       lies 1.8 to 3.4 degrees off; with the fit's sign reverted it moves
       +15 to +20 mV where the transistors move -14 to -19 mV, and the row
       fails at 828% (tt) and 836% (fast_hot).
     - model bench at three corners, with the reverted sign as a planted
       fault (in CI).
   * - 41
     - The 1 kHz rejection budget gave 105.0 dB at slow_cold against
       117.9 dB from the psrr bench.
     - figures inconsistent
     - The budget opened cal_core into its schematic leaves, while the psrr
       bench simulates the extraction. On the schematic the calibrated trim
       pair steers -3.5 mV instead of +0.14 mV, so ripple carried by the
       bias lines into trim_gm's tails splits unequally between fix_a and
       fix_b; the psrr bench itself gives 105.0 dB there with
       ``--schematic``. The budget's variants now keep each drawn core as
       one block, simulated from its extraction, and ``make budget`` fails
       unless its rejection meets the psrr bench's within 1 dB at each
       corner and seed. Both give 117.76, 117.76 and 116.90 dB at tt,
       slow_cold and fast_hot, and agree within 0.01 dB at every seed
       (doc/runs/budget.md). The datasheet is recorded again.
     - ``make budget`` with the psrr bench at three corners and 20 seeds.
   * - 42
     - The switches group mixed an NMOS and a PMOS in each member of
       mirror-twin T-switches, so no placement passed it.
     - check wrong
     - The group left the centroid check. ``make symmetry`` extracts
       cal_core flat and compares each net's coupling to hold_p with its
       coupling to hold_n (the switches' twin nets summed), and the junction
       area and perimeter on the two nodes. The coupling bound is 780 aF,
       the difference that moves out by 1 mV at fast_hot for a net that
       steps the full 1.98 V onto 17.8 pF; the junction bounds, 0.08 um2 and
       0.25 um, leak a tenth of the 0.17 pA that fails cal_drift. The drawn
       core gives 143.8 aF at worst (the switches' sources) and equal
       junctions. A planted metal5 wire of cal over hold_p adds 1951 aF and
       fails.
     - symmetry check and its tcltest (in CI).
   * - 43
     - The readout bench took about 1000 CPU s a corner on the extraction
       and set CI's wall time.
     - CI budget
     - Each bench's CPU time is printed in the CI log, and the readout bench
       prints its equations and accepted, rejected and clocked steps. The
       clock was stopped behind a behavioural source, but the pulse source
       kept a breakpoint at each edge to the end of the run, so 364,000 of
       382,840 steps at tt came after the clock had stopped. The clock now
       ends by its pulse count: 20,920 steps in 62.8 s at tt with both cores
       extracted (1844 equations), against 486,920 steps and 1468 s with
       the clock running to the end, with the same figures. The drift bench
       at fast_hot took 90.5 against 422 s on the schematics. cal_core.toml
       gives lna_core its layout.
     - readout at tt (doc/runs/readout_tt.txt and
       readout_clock_running_tt.txt); CPU of each bench in the CI log:
       108 to 121 s a corner for the readout, and 1413 s of wall time for
       .ci/run at commit df011a9.
   * - 44
     - A shared cal through abutted zones and a zone without vref.
     - function wrong
     - vref is a port of heron_zone, and a netlist check fails on any net
       of heron_zone or shared_core with a single connection. The zones'
       edge lines belong to the four-zone macro.
     - netlist check (in CI); the rest with the four-zone macro.
   * - 45
     - Four zones at 1.5 times the one-zone CPU cannot hold.
     - CI budget
     - Belongs to the four-zone configuration, which runs what sharing can
       break at three corners with 5 seeds. The CPU of each bench is in the
       CI log already.
     - not run yet.
   * - 46
     - An overdue recalibration was a short CAL, which cannot bring back
       the drift that made it overdue.
     - function wrong
     - A recalibration that starts while ready is low runs the full
       256-cycle CAL, and ready rises only after it; the one after is short
       again. From a hold pair 0.45 V off in the slow direction at fast_hot,
       a full CAL on transistors leaves out 0.17 mV from vref at the hold
       edge, settled in 10.4 ms. In a model record with 120 s of motion at
       fast_hot the overdue CAL lasts 256 cycles, ready rises at its hold
       edge with out 0.82 mV from vref, and the next CAL is 48 cycles. On
       transistors even a 48-cycle CAL would bring that pair back, since
       cal_hold slews about 0.8 nA with out at a rail, against the 0.44 nA
       the model takes from a sweep of out - vref within 0.3 V.
     - sequencer bench (in CI);
       doc/runs/calibrate_far_start_fast_hot.txt,
       calibrate_far_start_drift_fast_hot.txt and
       model_record_motion_120s.txt.
   * - 47
     - The four-zone area goal was below the cores' own sum.
     - budget wrong
     - Belongs to the four-zone macro. cal_core is now 529.8 x 112.5 um
       (0.0596 mm2) without cal_ota.
     - not run yet.
   * - 48
     - Switching cal_hold's class-AB stage with cal saves about 0.1 uA, not
       0.5 uA.
     - budget wrong
     - cal_hold stays at 0.5 uA a zone in hold. cal_ota's leg is switched by
       cal with a kit switch, so cal_ota draws nothing in hold, and the
       calibrate bench prints the supply current in hold and in CAL.
     - calibrate at three corners (in CI): 19.13, 18.29 and 19.69 uA in
       hold and 20.26, 19.36 and 20.91 uA in CAL at tt, slow_cold and
       fast_hot (CI run of commit df011a9).

Crossings and loop mismatch
---------------------------

Before the corners were closed, each block's shortest bench (lna_loop,
sub_loop, cal_loop, headroom and the held gain) was run once at the four
crossings of the specification's ranges: ss at 1.98 V and -20 C, ff at 1.62 V
and 70 C, and ss and ff with res and cap at the other extreme
(``make crossings``, commit d64ec1a, doc/runs/*_slow_cold_high_supply.txt,
*_fast_hot_low_supply.txt, *_slow_passives_low.txt and
*_fast_passives_high.txt). Every block worked and every row held, so no
crossing became a row of its own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LNA pm, deg
     - Subtractor pm, deg
     - Calibration loop pm, deg
     - Headroom, mV
     - Gain, dB
   * - ss, 1.98 V, -20 C
     - 72.9
     - 79.1
     - 69.3
     - 144.5
     - 59.93
   * - ff, 1.62 V, 70 C
     - 55.9
     - 77.1
     - 64.2
     - 136.1
     - 59.85
   * - ss, res and cap low
     - 61.7
     - 76.2
     - 63.6
     - 110.1
     - 59.90
   * - ff, res and cap high
     - 67.0
     - 79.8
     - 69.3
     - 188.5
     - 59.96

The three loops were also run with 20 mismatch seeds at tt, slow_cold and
fast_hot (``make loop-mismatch``, commit d64ec1a, doc/runs/*_mismatch_*.txt).
The worst phase margins were 53.8 degrees for the LNAs (fast_hot, common-mode
loop), 76.7 degrees for the subtractor (fast_hot) and 63.1 degrees for the
calibration loop (fast_hot). The loop benches run the lna and lna_fb
schematics with estimated inner wire loads, since a loop probe needs a break
that the drawn core does not have.

