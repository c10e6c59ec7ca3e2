Design review
=============

The plan was reviewed before design work (R1 to R15), a second reading of the plan added S1 and S2,
the first circuit was reviewed on the schematic (V1 to V15), the drawn macro was reviewed with its
four drawn blocks extracted (W1 to W9), the plan of the sampled mode was reviewed before any of
it was built (D1 to D5), the bounded wake was read and rerun on the landed macro (X1 to X4), and
the plan of the core by design was reviewed before it was built (Y1 to Y4). Each finding is listed once below
with its failing case, its severity, the fix or the reason for none, and the test or run that
covers it. "Sign-off run" means ``signoff run`` on the configuration named, as CI runs it; the
figures of that run stand in README.md, section 2, and in doc/crossings.md for the crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Mirrors planned at L = 30 to 50 um lie beyond the kit's last bin (L = 20.2 um): ngspice stops.
     - every bench
     - Every device L at most 20 um; longer ones are series stacks.
     - tests/test_device_bins.py lists every MOS of the leaves against the kit's bins; every bench runs.
   * - R2
     - MN2's body is the substrate, so IP = UT·ln K/RP; a design for n·UT·ln K/RP is 20% off.
     - binding
     - RP set from the simulated IP·RP/UT (2.6, not ln 8 = 2.08; failure F1).
     - stab bench prints IP from V(SP) over RP's resistance at the run's corner.
   * - R3
     - The MN5-MN6 VGS-over-R loop is uncompensated: about 30 degrees.
     - binding (stability)
     - MOS capacitor MCC from MN5's drain to VSS.
     - stab bench, row stability, every corner.
   * - R4
     - Final values taken from a deck's own end pass a never-released injector; an operating point in
       the zero state passes stab.
     - bench fault
     - Finals from a separate reference run at the working point; stab refuses currents under half
       their design value.
     - startup and wake benches; planted fault injector_never_released (row injector_release).
   * - R5
     - VBN settles in about 10 us per tau and VBPC was never precharged: 60 to 90 us at ss_cold.
     - binding (wake)
     - Output devices at L = 20 um; the kick boosts master and VCN stack at their own level.
     - wake bench at every corner.
   * - R6
     - Short PD pulses find the one-shot unarmed; PD again mid-kick fights the switches.
     - binding (wake)
     - One-shot armed at once from PD, gated by PD-bar.
     - wake bench: long PD, pulses of 0.2, 1 and 5 us, PD again mid-kick.
   * - R7
     - An injector that senses the rail it forces releases early and chatters.
     - binding (startup)
     - Inject on VBPP, sense on VBNP with hysteresis.
     - startup at ss_cold with the 1 ms ramp; planted fault sense_on_forced_rail (caught by startup; a
       listed miss on injector_release, signoff/pending).
   * - R8
     - The injector's pull-up draws about 3 nA in power-down at ff_hot.
     - binding (ipd)
     - A PD pfet holds the sense node; the injector's output device is blocked.
     - pd bench, row ipd at ff_hot.
   * - R9
     - Matched trim legs put tens of pF on VBPP and VBPC; small legs give a large carry sigma.
     - binding (trim, wake)
     - s = B/27 (reach ±21.7%, steps 2.90%); legs sized for wake.
     - trimsweep at every corner; the model bench prints the 7-to-8 step's sigma (sigma_step78_pct,
       9.5 to 9.7% of a step at the three corners), stated in doc/datasheet.md, section 9, and listed
       in signoff/pending (trim_step_mismatch).
   * - R10
     - Eight outputs of 50 um² each put 4 to 7 pF on VBN.
     - binding (wake)
     - Outputs at L = 20 um, two W 1 um devices each.
     - mismatch row at tt and ss_cold; wake row.
   * - R11
     - Minimum-L gates left powered in power-down leak 3 to 6 nA.
     - binding (ipd)
     - L of at least 1 um; TRIM buffers behind a PD header.
     - pd bench at ff_hot with trim codes 0000 and 1111; ipd_tolerance_shift.
   * - R12
     - No accuracy allocation; ff_hot at 70 C reached -5.6%.
     - binding (mean_trimmed)
     - Allocation written; one 27 C trim target (99 nA) for every corner.
     - trim bench over 1.62/1.98 V and 0, 15, 27, 45, 70 C at every corner; crossings configuration.
   * - R13
     - 330 to 650 whole-circuit transients: 25 to 46 min of CI.
     - CI time
     - Codes stepped in one transient, temperatures looped in one run.
     - CI time recorded in README.md.
   * - R14
     - A stuck injector shows only in the start-up cell's VSS current.
     - bench fault
     - Start-up cell on its own VDD and VSS in the inj bench.
     - planted fault injector_never_released must fail injector_release.
   * - R15
     - function_corners admitted 80 nA, which no trim brings to 100 nA.
     - limit
     - Locked window 85 to 125 nA.
     - the row itself.
   * - S1
     - After a long power-down the CTAT branch wakes only after the kick: past 50 us at ss.
     - binding (wake)
     - The kick precharges VCD from a VBPP copy and pulls VBPC towards its level.
     - wake bench at every corner.
   * - S2
     - A wake bench reading finals from its own end passes a macro that never wakes.
     - bench fault
     - Finals from a separate reference run; an output outside 2% at the end counts as the whole
       window.
     - planted fault injector_blocked must fail wake; tests/test_measure.py.
   * - V1
     - Sum legs (pfet W 0.6 um) copy core diodes of W 4 um in another model bin: 377 ppm/C at tt
       where the core alone sums to far less.
     - stretch (tempco), binding through V2
     - Core diodes and every leg from one unit pfet, W 2 L 5; weights retuned (20 units on VBPP,
       12 on VBPC; failures F21, F22). Each leg's ratio to its diodes moves by at most 0.5% over 0
       to 70 C (hb_sum's row leg_ratio_flat).
     - tc bench at every corner (locked row tempco at tt, project row tempco_corners at all three);
       hb_sum's ratio bench (signoff/hb_sum.toml) at the three corners and at every crossing.
   * - V2
     - Untrimmed output 68.5 to 144 nA over the crossings, beyond a 4-bit trim: mean_trimmed misses by
       up to 14 nA.
     - binding (mean_trimmed at the crossings)
     - One unit device (V1); base leg of 27 unit legs, every leg whole unit pfets, no fractional legs
       (F23 to F25); resistor segment set so that the crossings' spread is centred on the trim's reach
       (F31); spread budget in doc/spread_budget.md. What no 4-bit trim at under 3% steps reaches is
       analysed there and listed in signoff/pending.
     - ``make crossings`` (doc/crossings.md) and the sign-off run of signoff/crossings.toml.
   * - V3
     - The trimmed mean's minimum falls between 0, 27 and 70 C.
     - binding
     - mean_trimmed judged at 0, 15, 27, 45, 70 C (lock); the crossings run on a 9-point grid.
     - trim bench; ``make crossings``.
   * - V4
     - Line 4.1 to 4.6 %/V: the core and the legs see drain voltages that follow VDD.
     - stretch (line)
     - Not fixed: binding rows came first. The unit-device legs moved line to about 3.8 to 4.0 %/V.
       A cascoded diode stack has no headroom at ss, 0 C and 1.62 V (signoff/pending, line_stretch).
     - line bench at every corner (stretch row).
   * - V5
     - pfet trim switches in weak inversion, each on its own n-well at a leg node.
     - layout, binding (trim)
     - nfet switches into ISUM, gated by two inverters behind the PD header; no well on a leg node.
     - trimsweep at every corner; hb_sum's DRC and LVS (signoff/hb_sum.toml).
   * - V6
     - stab opened only the CTAT loop; the beta loop's gain was read at 1 Hz.
     - bench fault
     - stab opens the master loop too and takes the least margin; the beta loop's largest gain over
       1 Hz to 100 MHz is the figure.
     - stab bench (rows stability, beta_loop_gain); tests/test_working_state.py.
   * - V7
     - The trim search's point was fixed text: a lost deck line re-chose the code at every point.
     - bench fault
     - The search reads temperature and supply back from its own log and fails otherwise.
     - tests/test_trim_bench.py (a stub run with each point line lost must fail).
   * - V8
     - 12 of 22 slips in the measurement code survived the tests.
     - test gap
     - File-level tests of wake_bench, startup_bench, stab_bench (beta gain and margins) and
       trimsweep_bench on synthetic wrdata files with closed-form answers, asymmetric trim data in
       both orders, and trim_bench's trim and tc commands on a stub ngspice. Each of 55 slips
       planted in scratch copies of tools/measure.py and tools/trim_bench.py (factors of 2, swapped
       pairs and signs, the five slips above among them) fails these tests.
     - tests/test_bench_files.py, tests/test_trim_bench.py, tests/test_working_state.py.
   * - V9
     - A listing that lost some resistor bodies restored a subset and passed.
     - bench fault
     - Bodies and heads must pair; tc1, tc2 and one body are read back in the log.
     - tests/test_restore_tc.py (partial listing must fail; a real ngspice read-back).
   * - V10
     - The inj bench runs on a hand-typed copy of the top cell.
     - bench fault
     - A test parses spice/hopbias.spice and benches/inj.sp and requires the same instances, nets
       (apart from the start-up cell's two supply pins) and wire loads.
     - tests/test_inj_top.py.
   * - V11
     - False operating points (a node at 3.4e10 V, a mismatch sample at 5.4 uA) were counted.
     - bench fault
     - Every bench that starts from an operating point checks each node within the rails and the core
       at half its design current or more; mismatch starts from a supply ramp.
     - tests/test_working_state.py; every bench run.
   * - V12
     - After a supply drop the outputs take 54 us to recover at ss_cold.
     - no row
     - Stated in doc/datasheet.md, section 7, with its run: after a drop to 0 V for 50 us the outputs
       are within 2% 40.7 us after the supply returns at tt, 44.5 us at ss_cold and 22.7 us at
       ff_hot (extracted drawn blocks). No row of the specification covers it.
     - benches/brownout.sp, a record bench outside CI (``make model-records``).
   * - V13
     - The leaf schematics are device grids with no topology.
     - readability
     - Each leaf redrawn in its topology, wired, VDD at the top and VSS at the bottom, unit copies
       as one vector instance (MP2_[1..20], which netlists as MP2_1 to MP2_20), the size reasons
       beside the devices; the generator scripts are retired.
     - ``make compare-netlists`` (tools/compare_netlists.sh): Netgen matches the new netlists with
       those of the device grids (commit f432a21) uniquely, cell by cell; LVS of the four drawn
       blocks against the new schematics (their sign-off configurations).
   * - V14
     - stab read currents by device names, which extraction renumbers.
     - bench fault
     - IP and IC from V(SP) and V(VX) over the string's resistance, taken from a reference segment
       in the bench; string lengths read from the simulated listing.
     - stab and the working-state checks on the extracted core (sign-off run of hopbias.toml).
   * - V15
     - Outputs overshoot 24 to 64 times the design current for about a microsecond at start-up.
     - stretch
     - Most of it was the bench, not the macro: a 1 us ramp charges each load's 2 pF through its own
       diode at about 3.6 uA (failure F43). The start-up figure is now each output's sink current,
       the load capacitor's current taken out; the bounded injector (W1) cut the wake's share. What
       is left with the 1 us ramp is a peak of about 2.2 to 2.6 times final for about 2 us, 3 to
       6 us after the ramp (schematic runs of hb_start and hb_pd), over the stretch limit of 2.
     - startup bench, project row startup_overshoot (stretch, listed in signoff/pending while
       unmet).
   * - W1
     - Every wake overdrives every rail: at ff_hot each output peaks at 11 times its final value and
       the supply pin at 148 uA; the start-up injector pulls VBPP with no limit and every kick source
       copies VBPP.
     - binding (wake), new row
     - The injector pulls VBPP through a clamp device MNG whose gate is driven from a VBPP detector:
       four W 20 L 2 copies of the VBPP units against a reference of eight 215 um res_xhigh_po
       segments (about 10 Mohm) turn MNG off once VBPP is down to about its working level, so the
       kick acts at each rail's own level (R5). A series long device alone was tried first and
       traded the overshoot for wake time (failure F38). The reference's ends are driven in every
       state (failures F45 and F46, review X3).
     - wake bench, project rows wake_overshoot (at most 2) and wake_charge (stretch, at most 20 pC)
       at the three corners and wake_overshoot at every crossing (signoff/crossings/macro.toml).
   * - W2
     - The one-shot's Schmitt trigger conducts through its slow RC input, 4.5 uA at ff_hot.
     - budget
     - MT1's source through a starving nfet (W 0.5 L 20, gate on VDD): about 2 uA at its peak at
       ff_hot. Starving the pull-up too, or biasing the starver from VBNP, kept the timer node from
       resetting or stretched the kick past 12 us (failures F40, F41).
     - wake_charge; hb_pd's own row kick_length (5 to 12 us).
   * - W3
     - The mismatch row reads 1.82% against 2% from 30 samples; outputs of two units.
     - binding (mismatch)
     - Four units an output and eight in the master (W 1 L 20 each).
     - mismatch row at tt and ss_cold; ``make mismatch-record`` runs 300 samples at tt and ss_cold
       through signoff and writes doc/mismatch.md.
   * - W4
     - A PD pulse of 5 to 24 ns empties the rails but fires neither the one-shot nor the injector:
       43 to 247 us outage.
     - binding (wake)
     - The rail switches (and hb_sum's header) take a rail PD whose assertion is delayed about
       0.1 us by an RC (RDL, MCX) and a NAND, and whose release is immediate; the timer reset MR
       (W 2 L 0.5) and the injector's sense act on the undelayed PD. A pulse too short to reset the
       timer never reaches the rails, and any that does has armed the kick and the injector.
     - wake bench with PD glitches of 5, 10, 15, 20 and 50 ns (1 ns edges, through 10 kohm) at every
       corner and every crossing (row wake, and wake_overshoot).
   * - W5
     - The model bench's prediction and figures had no tests; 13 of 19 slips planted in model/
       survived.
     - test gap
     - ``predict`` and ``model_figures`` in model/bench.py with tests on a model whose supply slope
       is not zero; known answers for the mismatch sigmas (unequal shares, both orders) and the
       noise total (heads plus bodies at the run's temperature); 29 slips planted one at a time in a
       scratch copy, all caught.
     - tests/test_model.py, tests/test_model_noise.py.
   * - W6
     - The body TC was restored about 27 C while the kit states tnom = 25 C: every body 0.49% high.
     - accuracy
     - ngspice applies a B-source's tc1 and tc2 about 27 C whatever tnom is; the restore sets each
       body's dtemp to 2 K, so its TC acts about 25 C exactly. The model's resistor reference is
       25 C, its fit and trim temperature stays 27 C.
     - tests/test_restore_tc.py (a one-body deck read back at 0, 25, 27 and 70 C; the kit's card);
       function and crossing rows rerun (README.md, doc/crossings.md).
   * - W7
     - tools/crossings.py judged rows itself, and doc/crossings.md came from an uncommitted tree.
     - process
     - The twelve crossings are signoff configurations in signoff/crossings/ (the macro, kind
       models; each drawn block, kind analog), typed out from signoff/hopbias.toml and the block
       configurations and run whole by ``signoff run`` from ``make crossings`` on a committed tree;
       doc/crossings.md copies signoff's own tables and names the commit.
     - ``make crossings`` (doc/crossings.md names its run); tests/test_crossings.py for the reading.
   * - W8
     - hb_core's VBPP and VBPC diode units had centroids four rows apart.
     - matching
     - The pfet array is point-symmetric: MP1, MP2, MP5 and MP6 in every row, the top four rows the
       bottom four reflected, so all four groups share one centroid.
     - The layout script prints every group's centroid; tests/test_layout_centroids.py holds them
       within half a unit pitch and rejects the old pattern.
   * - W9
     - Every bench failed from a checkout path with capitals: ngspice lowercased the restore's path.
     - portability
     - benches/restore_tc.inc keeps the path with ``setcs``; ``make block`` sets ROOT the same way.
     - tests/test_caps_checkout.py runs the main job (func) and the tc command bench from a copy
       under CapsCheck/HopBias.
   * - X1
     - The clamp does not hold VBPP at its working level: every wake that empties the rails drives
       VBPP 175 to 213 mV below its final value, since the detector's node D is coupled below VSS and
       the clamp lets go late; the wake rests on that overdrive to lift VBNP.
     - binding (wake, sampled mode)
     - Open: VBNP precharged by the kick and a detector that trips at the working level by design,
       with the core by design (signoff/pending, key wake_by_design).
     - none yet; planned: row wake_rail_overshoot (at most 30 mV) and the D-load runs.
   * - X2
     - After a 5 us PD the outputs overshoot 2.10 to 2.13 times at ff, res high, 0 C, 1.98 V: the
       kick's L 1 VBN copies are low on the PTAT share and high on the CTAT share.
     - binding at a crossing
     - Open: kick copies from the W 2 L 5 unit in the legs' ratio (signoff/pending, key kick_level,
       and the listed miss crossings_macro:spec:cross_wake_overshoot).
     - none yet; planned: wake_overshoot at every crossing and a 2 ms PD case with held loads.
   * - X3
     - The detector's reference string was left with one end open once released (and its top, D,
       held only by off devices in PD): the simulator found states with D at -754 V and the string
       at about 130 kV, the macro at 1.12 mA (hb_core block bench at tt, 0 C, 1.98 V: 19.0 uA).
     - simulation (false state)
     - The string's foot is NAND(INJ, PDB): at VSS only while injecting, at VDD once released and in
       PD, and MPDP holds D at VDD in PD, so both ends are driven in every state (failures F45, F46).
       Every transient of every bench, block benches included, saves every node and ends with a
       check of every node against the rails (benches/end_state.inc, tools/end_state.py), which
       voids the run on a node more than 0.5 V under VSS or above twice the top rail (failure F47).
     - tests/test_end_state.py (known answers, both bounds, either supply order, garbled files, an
       ngspice run stopped by a node at 100 V); every sign-off run; signoff/crossings/hb_core.toml
       at tt, 0 C, 1.98 V reads 120.7 nA (run of the first fix, failure F45).
   * - X4
     - Interior nodes of connected res_xhigh_po strings also fall into false roots: one of 300
       mismatch samples at ss_cold ended with a node of RP or RC at -1.48e8 V.
     - simulation (false state)
     - Every run of the macro and of the blocks has a shunt of 1e15 ohm on every node (signoff's
       start-up file, ``option rshunt=1e15``, stated beside gmin and abstol in each configuration;
       ``make block`` writes it too); the pd bench tightens it a decade with gmin and abstol.
     - rows ipd and ipd_tolerance_shift with the shunt; the 300-sample mismatch records with two
       sets of seeds are not yet run (signoff/pending, key mismatch_record_seeds).
   * - Y1
     - With a wide-swing nfet cascode, VBNP equals MN1's diode voltage only once the cascode gate is
       up, which a few-nA branch takes 18 us or more to bring; the injector can let go with MN1
       carrying nothing.
     - binding (wake), planned circuit
     - Open: the cascoded core is not built (signoff/pending, keys line_stretch and wake_by_design).
     - none yet; planned: the wake bench prints VCNP, VBNP and the release time and fails when MN1
       carries under half of IP at release.
   * - Y2
     - New cascode gate rails that the kick does not touch take 18 to 41 us to reach turn-on at
       ss_cold.
     - binding (wake), planned circuit
     - Open: rails parked at their conducting level in PD, or boosted by the kick.
     - none yet.
   * - Y3
     - A hold that acts on the rail switches only leaves the timer's reset, the sense's pull-up and
       the injector's block to PD: a 1 ms ramp fires no kick.
     - stretch (startup_overshoot), planned circuit
     - Open: the power-on hold forces the internal PD node (signoff/pending, key power_on_hold).
     - none yet.
   * - Y4
     - At 4 UT a unit's current moves about 0.071 %/mV of drain voltage; a leg's CTAT units under one
       cascode sit far from their diode's drain voltage and the trimmed mean falls below 95 nA at sf
       with res high.
     - binding (mean_trimmed), planned circuit
     - Open: every unit that must match sits at the same drain voltage (MP6 cascoded like MP2, each
       leg's cascode its count of one unit cascode).
     - none yet; planned: the hb_sum ratio bench printing each unit's drain voltage at every crossing.
   * - D1
     - The hold's leakage is set by junctions; a switch at VGS = 0 with 0.6 V across leaks pA.
     - sampled mode
     - Open: the sampled mode is not built (signoff/pending, key sampled_mode).
     - none yet.
   * - D2
     - The sequencer's reset is unpowered while reset; it powers up in any state.
     - sampled mode
     - Open: the sampled mode is not built.
     - none yet.
   * - D3
     - The TRACK/SLEEP order rests on the state machine alone.
     - sampled mode
     - Open: the sampled mode is not built.
     - none yet.
   * - D4
     - The clock costs about 0.85 nA a flip-flop at 32.768 kHz.
     - sampled mode
     - Open: the sampled mode is not built.
     - none yet.
   * - D5
     - A held gate voltage does not follow temperature.
     - sampled mode
     - Open: the sampled mode is not built.
     - none yet.
