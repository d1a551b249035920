Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second
reading of the plan and the specification added five cases (S1 to S5). Each finding below
has its failing case, its severity, the fix, and the test or run that covers it. Where no
run covers it yet, the row says so, and the open item stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the reset switch closed, Co across the switch gives a pole at 1/(2 pi Ron Ctot)
       below its zero. At 25 MHz GBW the reset loop keeps about 41 degrees.
     - serious
     - cx adds 3 pF of Miller capacitance to each output gate while rst is high (GBW about
       5 MHz), and is removed one cycle after release.
     - loop_reset (row stability_reset) at every corner, with the switch in the schematic.
   * - R2
     - The amplifier's noise, sampled at release, reaches OUT times (Ctot/Co - 1). With
       kT/C and the amplify term the total reached 0.63 mV at fast_hot.
     - serious
     - Cu of 400 fF, cx narrows the reset bandwidth, and the noise row includes a reset
       term from .noise with the switch and cx closed.
     - noise (row noise) at every corner. It reads 0.515 mV at tt, so the hot corners are
       close to the 0.6 mV limit.
   * - R3
     - pu reached sd_bias only, so the output gates kept their charge in power-down and up to
       180 uA flowed into the load.
     - serious
     - pu clamps PG to VDD and NG to VSS in sd_ab. The gates of the floating class-AB pair
       are pulled off as well, after the first ipd run read 12 uA through that pair.
     - ipd (row power_down), entered from amplify with OUT at 0.15 V, prints OUT - VCM.
   * - R4
     - Power-down current counted VDD only, while the sequencer leaks in VDDD.
     - serious
     - ipd sums VDD and VDDD, with CLK stopped and IREF off. At most 20 flops.
     - ipd at 85 C at every corner, met since the sequencer's supply is gated (R15).
   * - R5
     - With VDDD absent the shifter latches power up at random. VDDD first with EN high lets
       READY rise over a gate reset while VDD was ramping.
     - serious
     - sd_por forces the off pattern into every sd_ls while VDDD is absent, and VDD_OK
       gates EN in sd_seq.
     - por_block and ls_block (block benches), and vdd_first, vddd_first and vddd_lost of the
       supply-order bench (``make supply-order``, outside CI), which pass at tt, slow_cold
       and fast_hot.
   * - R6
     - READY fell 2 to 3 clock edges after RANGE moved, and never with CLK stopped.
     - serious
     - READY = ready_q AND (RANGE equals the latched range).
     - The Icarus unit test of sd_seq (CLK running and stopped), func_long, which strobes OUT
       right after each range change, and seq_tb (row sequencer_bench), which sweeps RANGE
       pulses across the clock phase with CLK running and stopped. The planted fault
       ready_pin_term drops the pin term and seq_tb catches it.
   * - R7
     - 165 uA of load current through the 10 Ohm VCM source moves VCM, which appears at OUT
       times 6.
     - minor
     - Ideals from v(VCM) at the pin. The FG shield is on VCM.
     - gain, swing, func and func_long take VCM at the pin.
   * - R8
     - The offset budget summed to the limit and left out the top sources.
     - minor
     - Input devices of 80 um2, injection under 0.6 mV at every corner, FG parasitic budget
       of 350 fF.
     - offset (30 samples at four corners), and capnet_block for the injection.
   * - R9
     - An asynchronous disable cleared every flop at once, so pa_in fell as pa_cm rose.
     - minor
     - The off state opens every plate switch.
     - The Icarus unit test checks break before make at every time step, func_long disables
       during settling, and seq_tb checks every switch pair and the off pattern after each
       disable around the model.
   * - R10
     - Charge cancellation of the reset switch depended on two shifter edges.
     - minor
     - Both gates of every switch are driven from one shifter output by local inverters.
     - capnet_block prints the gate skew (74 ps at most), and offset at slow_cold.
   * - R11
     - IREF flowed in power-down.
     - minor
     - IREF is off while EN is low (datasheet condition).
     - ipd switches the IREF source off with EN.
   * - R12
     - The x1 gain error is the tighter range (two single units).
     - minor
     - Budget x1 at 400 fF units.
     - gain at both ranges.
   * - R13
     - The hold deck at a fixed 1 ns step dominates CI.
     - minor
     - The hold deck sets no maximum step, so the step grows after release.
     - The CI time recorded in the README.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The wake row fed IREF and CLK before EN, a state that the datasheet forbids. With
       the IREF pin capacitance the bias settles later than the plan's 400 ns.
     - serious
     - The wake, func, func_long, iq and ipd benches start from power-down and switch CLK
       and IREF on at the EN edge, with 2 pF at the IREF pin. The datasheet states both.
     - wake at every corner.
   * - S2
     - VDDD lost and back with EN high leaves the flops in any state, one of them amplify
       with READY high. VDD read good from 1.5 V.
     - serious
     - VDD_OK is low while VDDD is coming up and while VDD is below its threshold (rising at
       2.66 to 2.85 V, falling at 2.41 to 2.55 V over the corners), and it holds sd_seq in
       reset.
     - por_block reads the thresholds. The dropout, vddd_lost, ramp and preset_amplify decks
       of the supply-order bench (``make supply-order``, outside CI) read one READY rise after
       a full reset at tt, slow_cold and fast_hot (supply-order notes). seq_tb drops VDD_OK
       around the model.
   * - S3
     - READY stays high while FG drifts by leakage, with no maximum enabled time.
     - minor
     - The datasheet gives a maximum time in amplify before a new wake or range change.
     - hold (drift at 85 C) at both ends of the swing at every corner, on the extracted core.
       The datasheet gives the time for each corner, 0.21 ms at fast_hot for 1 mV.
   * - S4
     - A short RANGE pulse gives READY for about 100 ns just before a new reset.
     - serious
     - READY also requires both RANGE synchroniser stages to equal the latched range.
     - The Icarus unit test sweeps such a pulse across the clock phase, and so does seq_tb
       around the model.
   * - S5
     - One section ties the FG shield to VCM and another to ground. A grounded shield moves
       OUT by 25 mV when VDD moves by 200 mV.
     - minor
     - The shield is on VCM, drawn as the FG load from FG to VCM in sd_capnet.
     - core_supply_block moves VDD after a reset at every corner, and LVS of the drawn core
       checks the shield's net.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Three wake runs (tt x1, fast_hot x1 and x4) and func at fast_hot stopped with
       'timestep too small' about 1 ns into a CLK edge, and the 0.2 ns step clamp that let
       the others finish put CI at 2511 s. gain, offset, swing and step reached their
       operating points only through ngspice's transient fallback.
     - serious
     - The stop needs the lv NMOS gate tunnelling current in the sequencer's flops (bench
       notes). The whole-circuit benches run with chgtol = 1e-16 and no step clamp; 1e-15
       and trtol = 30 each brought the stop back in some runs. gain, offset, swing
       and step have a DC path for the floating plates (rshunt, now 1e14 Ohm, see R19), so
       their operating points converge by gmin stepping.
     - wake and func at every corner in the CI run; the CI time in the README. The CI time
       stays over its 30 minute aim. Shorter decks cut about a tenth of it, and every
       cheaper solver setting we tried either stopped a run or gained 5% (bench notes, CI
       time).
   * - R16
     - The noise row read 0.582 mV at fast_hot against 0.6 mV, and the drawn FG adds to the
       noise gain.
     - minor
     - The reset term now reads the charge on FG, which the plate switches' noise does not
       reach; the first probe counted it. fast_hot reads 0.498 mV on the schematic. Larger
       cx capacitors (1.5 and 2 times) cut only 0.017 and 0.025 mV and were not kept
       (noise notes).
     - noise at every corner on the extracted core (0.503 mV at fast_hot with
       ``signoff sim``).
   * - R15
     - Power-down read 494 nA at fast_hot against 100 nA, from the leakage of the
       sequencer's flops on VDDD.
     - serious
     - sd_pwr switches the sequencer's rail VDDS from VDDD through a thick-oxide header that
       EN drives from an always-powered shifter, clamps VDDS while EN is low, holds sd_seq
       in reset and the core shifters forced until the rail is up, and drives READY from
       VDDD. The plan was reviewed first (P1 to P5 below).
     - ipd at every corner (64.6 nA at fast_hot with ``signoff sim``, of which sd_por takes
       about 48 nA).
   * - R17
     - Nothing showed the supply detector's self-biased reference starting, and VDD_OK
       tripped at 2.90 V at slow_cold, 0.1 V under the lowest supply.
     - serious
     - The startup bench ramps VDD over 10 us and 1 ms and prints 1 only when VDD_OK is
       high, LOST low and the reference current in range. sd_por now trips on a
       delta-Vbe reference of pnpMPA and rhigh: VDD/2 is compared with a bandgap string, so
       on slow ramps VDD_OK falls at 2.41 to 2.55 V and rises at 2.66 to 2.85 V. Eight
       attempts on the previous reference and five on this one are recorded in the sd_por
       notes.
     - startup at every corner (1 at each). por_block prints both thresholds at every
       corner.
   * - R18
     - READY's time was not reported, though a user plans around it (1.63 us after EN at
       tt, against 1.22 us for the output).
     - minor
     - The wake bench prints t_ready_us, the time from EN to READY's first rise, beside the
       settling time; the README gives both.
     - wake at every corner.

Review of the supply plan
-------------------------

Gating the sequencer's supply and moving the VDD_OK threshold changed the architecture, so
that plan was reviewed before it was built. The design notes of sd_pwr give each case in
full.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A VDDD dropout of a few us leaves LOST low, so the rail comes back unreset and
       unforced, and a flop's power-up state can reach a core switch.
     - serious
     - EN_SEQ and RAIL_OK include NOT LOST, and LOST forces the EN and rail shifters. A
       PMOS whose gate is coupled to VDDD raises LOST on a fast VDDD drop, and its gate is
       restored by 3 nA (tt), so a 1 us drop trips it as well.
     - por_block: LOST rises 23 to 71 ns after VDDD passes 0.9 V on a 100 ns drop and 91 to
       571 ns after it on a 1 us drop, at every corner. The supply-order decks vddd_lost and
       dropout_2us to dropout_200us (unforced_returns, early_ready) failed with the earlier
       LOST: every return was unforced, and READY rose with no reset after 1 and 2 us at tt
       and after 6 and 20 us at slow_cold (supply-order notes). With the bandgap detector and
       the LOST clamps of O1 every dropout deck and vddd_lost passes at tt, slow_cold and
       fast_hot.
   * - P2
     - On a slow VDDD ramp sd_seq runs where the shifters take microseconds, and READY rises
       before the core is reset.
     - serious
     - An absolute VDDD-good threshold of about 0.90 to 0.95 V holding EN_SEQ low and
       FORCE_ALL high. sd_por compares VDDD with taps of its bandgap string.
     - por_block reads LOST on 1 ms VDDD ramps: it rises at 0.85 to 0.94 V and falls at 0.95
       to 1.03 V of VDDD at every corner (sd_por notes). The supply-order decks ramp_0v6 to
       ramp_1v0 (ready_ahead, core_lead_us) failed with the earlier LOST: ramp_0v7 at tt and
       ramp_0v8 at slow_cold, where READY led the core by 1.48 and 5.04 us (supply-order
       notes). With the bandgap detector ramp_0v6 to ramp_1v0 pass at tt, slow_cold and
       fast_hot.
   * - P3
     - With VDD_OK at 2.3 to 2.7 V the reset can finish far below the final VDD, and OUT
       moves by up to 171 mV afterwards.
     - serious
     - VDD_OK rising near 2.85 to 2.95 V and falling within 2.3 to 2.7 V. The input pair's
       bulk is on its tail in a well of its own, and FG has VCM shields under its wiring.
     - por_block: VDD_OK falls at 2.41 to 2.55 V and rises at 2.66 to 2.85 V, so the rising
       threshold is below the 2.85 V aimed at for this case. core_supply_block prints the
       shift of the held output for 3.0 to 3.6 V, 3.6 to 3.0 V and 2.7 to 3.0 V at x1 and x4.
       From 3.0 to 3.6 V it read +9.9 mV at tt (-55.5 mV before) and +11.0 mV at fast_hot.
       With the supply compensation (M2 below) it reads at most 2.2 mV at every corner.
   * - P4
     - VDDS decays on leakage for 30 us to ms, through the detector's crowbar region.
     - minor
     - A clamp on VDDS while EN is low, and a detector whose pull-down EN cuts.
     - ipd at every corner, and en_toggle in the supply-order bench, which pulses EN while
       the rail ramps.
   * - P5
     - READY is undriven while VDDS is off.
     - minor
     - READY = READY_SEQ AND EN_SEQ on VDDD.
     - preset_amplify and en_toggle in the supply-order bench, which read READY at the pin
       with EN low and the rail off.

Findings of the supply-order runs
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - At slow_cold, on a VDDD return after a dropout of 2 to 20 us, READY rose for about
       20 ns with no reset at the core. LOST was high, but below about 0.75 V of VDDD the hv
       gates on VDDD do not switch, and their outputs leaked up with VDDD.
     - serious
     - Two hv NMOS in sd_pwr with their gates on LOST (VDD domain) clamp READY and EN_SEQ to
       VSS while VDDD is lost.
     - dropout_2us, dropout_6us, dropout_20us and vddd_lost of the supply-order bench at
       slow_cold read early_ready = 0 with a single READY rise (supply-order notes). The
       bench runs outside CI.
   * - O2
     - After a power-up, vdd_first and vddd_first stop with 'timestep too small' on a node of
       sd_por where its reference starts or a latch releases, 17.7 us to 374 us into the run
       at tt, slow_cold and fast_hot, at a time that moves with the maximum step (0.1 or
       1 us).
     - minor
     - Both decks set abstol = 1e-16 and vntol = 1e-9, so that ngspice takes sd_por's nA
       transitions in short steps. gmin = 1e-15 moved no stop.
     - vddd_first and vdd_first pass at tt, slow_cold and fast_hot (supply-order notes).
       vdd_first at slow_cold stopped at 151 ns on sd_por's pnp until sd_por's mirror was
       enlarged (D1). Why the stop went away was not studied.

Findings of the review of the drawn core
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The hold bench read +65.5 mV over 1 ms at fast_hot on the extracted core, against
       -5.04 mV on the schematic. An operating point reached by source stepping leaves gmin
       from every node to ground for the whole run, and the default 1e-12 S (like the
       core benches' rshunt of 1e12 Ohm) is as large as FG's real leakage.
     - serious
     - The hold bench sets gmin = 1e-15 S, and the other core benches set gmin = 1e-15 S
       and rshunt = 1e14 Ohm. The hold runs at both ends of the output swing. abstol = 1e-16 with
       vntol = 1e-9 is no check of this floor, because it changes only how the operating
       point is found (amplifier notes, "Solver floor").
     - hold (row drift, stretch) at every corner at 85 C: -1.87 to -4.68 mV in the CI run
       of 0a86f47, worst at fast_hot with OUT near VDD. The datasheet's time in amplify comes from it.
   * - R20
     - With R19 fixed the extracted core still drifts -1.9 to -4.8 mV over 1 ms at 85 C, 4 to
       10 times the stretch row. The p+ junctions on FG in the VDD wells (the reset PMOS and
       its dummy) dominate at fast_hot.
     - minor
     - None yet. Balancing the N and P leakage on FG, or a refresh that drops READY and
       resets before the drift reaches half an LSB, comes after the specification is built.
       The datasheet limits the time in amplify.
     - hold (row drift, stretch), missed and printed.
   * - R21
     - In every wake run the bias settles from IREF 0.35 to 1.0 us after EN, and the release
       follows; the amplify step then settles in 150 to 300 ns.
     - minor
     - None. The 1 us stretch row needs a faster bias start, not a faster amplifier.
     - wake (row wake_1us, stretch), missed and printed.
   * - R22
     - The gain row had no mismatch samples. Over 30 samples at fast_hot the extracted core
       read -0.532 % (x1) and -0.509 % (x4) at its worst. Co coupled 2.78 fF to FG against
       1.93 to 2.05 fF for each input unit, through FB drops that crossed an FG track and the
       reset switch's own strips.
     - serious
     - The lock's gain row takes 30 samples at every corner. FB's track lies next to its
       row, the FB drop steps 3 um out, and the input units' dead-end straps are widened so
       that each unit couples 2.66 fF to FG, as Co does (sd_core layout notes). The rest of
       the nominal error at fast_hot is the amplifier's finite loop gain (amplifier notes,
       "Gain error").
     - gain (row gain_error) with 30 samples at every corner and both ranges: -0.315 to
       +0.253 % in the CI run of 0a86f47. core_gain (row core_gain_error) at every corner.

Findings of the model, sequencer and flow work
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model with two poles, the second set from the phase margin, overshot by 1.5%
       and settled 27% (tt) to 41.5% (slow_cold) slower than the transistors on one edge.
       With a delay for the excess phase it read 31% fast at slow_hot, where the step's
       tail is slower than the loop at OUT = VCM predicts.
     - serious
     - The loop is fitted with two poles and a delay over a third to three times the
       crossing, and the second pole again with OUT held 0.5 V either side of VCM, where
       the class-AB stage carries the load current; the model interpolates it on OUT
       (model notes).
     - model (row model_agreement) at every corner: -10.0 to +3.7% on the slower edge, and
       model_step. The planted fault miller_cap_copied moves the model's figures and fails
       model_step.
   * - M2
     - After a reset, OUT moved by up to +11.0 mV (fast_hot) when VDD went from 3.0 to
       3.6 V, against the 4 mV aim. FG couples to the substrate through the MIM top
       plates' perimeter and to f1 through the pair's gate-drain capacitance, and neither
       follows VCM.
     - serious
     - CS1, 12.7 fF of cap_cmim from FG to VDD, pulls the other way (amplifier notes,
       "Held output against VDD").
     - core_supply_block at every corner (block bench, printed): at most 2.2 mV at
       fast_hot, 0.02 to 1.0 mV elsewhere.
   * - M3
     - The KLayout deck that the flow runs reports 15 density markers on the routed
       sequencer (13 with the flow's metal fill), all global or windowed density rules.
     - minor
     - The flow's DRC leaves the density rules out of violations, because density is met
       by the chip's fill around the block, as signoff's own block DRC does by default. The
       deck runs a second time with them, and their markers are printed as density_markers
       (flow notes).
     - seq_flow (row flow_violations): 0 routing and 0 DRC violations, and 15 density
       markers, printed with no row.

Findings of the review of the model and the sequencer
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - seq_tb only asked for READY within 80 edges. READY one edge early (the ready flop's
       count compared with LAST - 2) and N_SET = 8 both read 0 failures at every corner
       (runner's sum on copies of adf5f07). The unit bench overrode N_RST and N_SET, so a
       changed default passed it.
     - serious
     - seq_tb checks the exact number of edges from each event to READY against N_RST =
       16 and N_SET = 12 held in the bench: 33 for a wake at x1, 34 at x4 and for a range
       change, 34 + k for a RANGE pulse seen by k edges. The unit bench instantiates sd_seq
       with its defaults.
     - seq_tb (row sequencer_bench), 0 failures at every corner (``signoff sim
       signoff/segue.toml seq_tb --corner tt -j 1``, 2026f78). The planted faults
       ready_early and n_set_default read 260 failures each, ready_pin_term 96 (runner's
       sum on patched copies). tests/test_seq_tb.py runs each on a copy at tt, and
       tests/test_sd_seq_rtl.py runs the unit bench on each.
   * - R29
     - Every case of the reset test held EN low, so the clear was active whatever VDD_OK or
       CLK did. A netlist with the count flops' reset tied off, or with VDD_OK cut from the
       clear, read unknown_outputs = 0.
     - serious
     - 38 cases: the former 12, six with EN high and VDD_OK low, and 20 releases (VDD_OK or
       EN rising, both ranges, five phases of CLK down to 10 ps from an edge), each sampled
       after every CLK edge for 12 cycles. The runner keeps its interface, so the flow's
       routed netlist can use it. The kit models the flow's fill, decap and antenna cells.
     - seq_reset (row sequencer_reset), 0 unknown outputs (``signoff sim
       signoff/segue.toml seq_reset --corner tt -j 1``, 2026f78). tests/test_seq_reset.py
       reads 980 with the count resets tied off and 3102 with VDD_OK cut. seq_flow runs the
       same test on its routed netlist (row sequencer_reset_routed), 0 in the CI run of
       ab7ceb1.
   * - R30
     - READY ANDed ready_q with the pin, range_meta and range_sync. A pulse ending in
       range_meta's setup window could pass a metastable range_meta to READY, and on the
       edge where range_q moved READY stayed low only if ready_q fell first.
     - serious
     - READY = ready_q AND (RANGE XNOR range_q). ready_q's next state is low while
       range_meta differs from range_q, so it falls one edge before range_q moves. The pin
       term can only pull READY low (sd_seq notes, "READY").
     - The unit bench on the RTL and the Yosys netlist checks that ready_q is low on every
       cycle before range_q moves (22 errors on the former RTL) and that READY rises only on
       an edge or when RANGE returns. seq_tb at every corner. seq_flow times the new path
       at both corners: 38.40 ns of clocked setup slack in the CI run of ab7ceb1.
   * - R31
     - The flow timed both Liberty corners on one SPEF from the nominal rules. An
       unannotated net was printed but not parsed, the setup figure was the slack of the
       max-delay bound from VDD_OK and not of a clocked path, and the hold slack sat on the
       0.1 ns repair margin (0.1011 ns).
     - minor
     - The slow corner reads the flow's SPEF scaled to maximum RC and the fast corner to
       minimum RC, by the spread of the kit's min, nom and max OpenRCX rules (C x 1.119
       and 0.868, R x 1.170 and 0.830). A driven net without parasitics fails the run. The
       clocked paths' setup slack and the bound's are printed apart. Density markers are
       printed on their own, and violations counts the other rules (flow notes).
     - seq_flow (rows flow_violations, flow_setup_slack, flow_hold_slack) and its unit tests.
       In the CI run of ab7ceb1: clocked 38.40 ns, bound 9.40 ns, hold 0.101 ns at the fast
       corner with minimum RC, still on the repair margin. The row's own text about density is in
       the locked limits and was not changed.
   * - R32
     - The datasheet gave no minimum EN low time, no RANGE glitch behaviour, no time for VIN
       to be valid and nothing on stopping CLK. It said a range change returns every plate
       to VCM, where the plates first leave VIN, and gave EN to READY three ways.
     - minor
     - A pin timing table in the datasheet's Operation section, the range-change sentence
       corrected, and EN to READY given once, in the electrical table. The clock gate and
       I(VDDD) in iq are not part of this change.
     - The edge counts by seq_tb. The minimum EN low time of 100 ns is derived, not run.

Findings of the review of the whole circuit's cost
--------------------------------------------------

The plan to run the sequencer event-driven in the whole-circuit rows was reviewed before it
was built. The review ran one small deck (sd_pwr, the EN shifter and the sequencer's cells at
slow_cold) and a queue model of the check.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - With only wake and iq event-driven, the runs that keep kit cells (func 4 x 950 s,
       func_long 1450 s, ipd 4 x 520 s) and the gain and offset runs leave 200 to 225
       CPU-minutes, against an aim of 150.
     - serious
     - wake and func both run the sequencer event-driven, iq keeps the kit cells (R39), and
       the aim is 180 CPU-minutes.
     - Single runs (bench notes, "Event-driven sequencer"): wake at tt, x1 took 127 s against
       488 s with kit cells, func at tt 228 s against 964 s. In the CI run of ab7ceb1 the
       spec check's runs added up to 11580 s against 16500 s before, and the whole run took
       205.6 CPU-minutes and 2606 s, so the aims of 180 CPU-minutes and 30 minutes are not
       met and stand in pending as ci-time (bench notes, CI time).
   * - R39
     - With the sequencer in Icarus no sequencer current is drawn from VDDD, so iq's VDDD
       current would lose its meaning. func_long, the longest run, starts late and sets the
       check's length.
     - serious
     - iq, ipd and func_long keep the kit cells (their decks instantiate segue_drive). The
       lock lists function_long and power_down first, so the longest runs start first.
     - iq, ipd and function_long rows with sd_seq as kit cells, in the CI run of ab7ceb1:
       function_long started first and took 1562 s, the one run over 20 minutes.
   * - R40
     - A wrapper whose output vector swaps PA_IN and PA_CM settles OUT at VCM + 1.2 V in
       place of VCM - 1.2 V at x1 in the same time, and the wake row passes. A bridge
       threshold fixed at 0.6 V at every corner would pass the same way.
     - serious
     - The wake bench checks its final value against VCM - G (VIN - VCM) and READY's edge
       count against the RTL's N_RST and N_SET. One wake per range runs with both forms at
       tt. The bridges take vddd/2 of the run's corner. The wrapper has a test of its own.
     - wake_final and wake_ready_edges at every corner, wake_pair_settle and
       wake_pair_ready at tt (-0.09 to 0.02 ns and -0.04 to -0.03 ns), and
       ``tests/test_seq_cosim.py``. The swapped wrapper on a scratch copy read
       final_envelope = 240 and fails wake_final, while its wake figure (1.151 us) met the
       wake row.
   * - R41
     - Output bridges would drive sd_pwr's READY input and the nine core shifters, and
       input bridges would load EN_SEQ, VDD_OK, CLK and the rail with nothing. On the
       small deck at slow_cold the rail reached 90% 1.8 ns sooner without the cells' load.
     - minor
     - A shell of kit cells stays as transistors around the event-driven core: the AND of
       EN and VDD_OK, a buffer on CLK and on RANGE, and a buffer after each output, on VDDS.
     - wake_pair at tt: the rail reaches 90% 0.8 ns sooner with the shell's 13 cells than
       with the sequencer's 53, and the settling and READY times agree within 0.1 ns.

Findings of the supply detector's mismatch run
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One of 30 mismatch samples at ff, 3.0 V and 1.08 V never woke: VDD_OK low at 85 C,
       LOST high at -40 C.
     - serious
     - Mirror 6.25 times larger, taps lowered, C4 larger.
     - detector_at_minimum

Findings of the datasheet's conditions of use
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Gain against a 10 Ohm VCM source reads 0.5% more at x4 than against the pin. VIN's
       source was unstated, and tens of kOhm delay OUT past READY.
     - minor
     - Conditions of use state both.
     - Datasheet only, no run.
   * - U2
     - The datasheet gave VDD_OK's release after a power-up as 0.4 ms, the former detector's
       figure. The present one releases later, and no bench times it.
     - minor
     - Datasheet and sd_por notes give what the startup row shows.
     - startup
