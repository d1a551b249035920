Sequencer supply (sd_pwr)
=========================

Design
------

The kit's flops leak about 20 nA each at fast_hot, so the sequencer's supply is switched off
while EN is low. sd_pwr feeds sd_seq from VDDD through a thick-oxide header onto the rail
VDDS, and keeps every control that reaches the core in a defined state while that rail is
down. sd_seq's RTL is unchanged. The netlister writes its supply pin as VDDS, and
sd_control (the supply detectors, sd_pwr, sd_seq and the shifters) connects it to the
switched rail.

Two more sd_ls sit beside sd_pwr in sd_control, both forced by LOST. One carries EN up to
the VDD domain (en_h, en_hb) and the other carries RAIL_OK (rail_h). sd_pwr is a leaf with
transistors only, so the shifters stay instances of the one sd_ls leaf.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Domain
     - Function
   * - EN
     - VDDD
     - enable pin
   * - EN_H, EN_HB
     - VDD
     - EN from its shifter, forced low (EN_HB high) by LOST
   * - RAIL_H
     - VDD
     - RAIL_OK from its shifter, forced low by LOST
   * - LOST
     - VDD
     - high while VDDD is absent (sd_por)
   * - READY_SEQ
     - VDDS
     - READY of sd_seq
   * - VDDS
     - switched
     - the sequencer's supply
   * - EN_SEQ
     - VDDD
     - EN AND RAIL_OK AND NOT LOST, to sd_seq's EN pin
   * - RAIL_OK
     - VDDD
     - VDDS up, EN high and VDDD present, after a delay
   * - FORCE_ALL
     - VDD
     - NOT (en_h AND rail_h), to FORCE of the nine core shifters
   * - READY
     - VDDD
     - READY_SEQ AND EN_SEQ, to the pin

The circuit has five parts:

- The header is an sg13_hv_pmos of 60 um (L 0.45 um) with source and bulk on VDDD and its
  gate on en_hb. With EN low or VDDD absent the gate sits at VDD, 1.7 to 2.5 V above its
  source, so it is off hard. A MIM of about 2 pF holds VDDS over a clock edge.
- A weak hv NMOS (0.3/2 um), also on en_hb, clamps VDDS to VSS while EN is low. The rail
  then reaches 0 V in tens of ns instead of decaying on the flops' leakage, and RAIL_OK is low
  at the start of every wake.
- The rail detector is an hv NAND3 on VDDD of VDDS, EN and NOT LOST, followed by three
  inverters with about 40 fF on two of them. Its pull-down is cut by EN, so it draws no
  current while VDDS passes slowly through mid-rail.
- EN_SEQ is an hv NAND3 and inverter of EN, RAIL_OK and NOT LOST on VDDD. EN low clears
  sd_seq at once, as before.
- FORCE_ALL is an hv NAND2 on VDD of en_h and rail_h. READY is an hv NAND2 and inverter on
  VDDD of READY_SEQ and EN_SEQ, so the pin is driven low while the rail is off.
- Two hv NMOS (M35, M36) with their gates on LOST pull READY and EN_SEQ to VSS while VDDD is
  lost. Their gates swing to VDD, so they hold while VDDD is too low for the VDDD gates to
  switch.

Every gate is static, so the only currents in power-down are the leakage of the header, the
clamp and the hv gates.

Sequences
---------

- Wake. EN rises, en_hb falls a few ns later, the clamp turns off and the header charges
  VDDS. The NAND3 trips once VDDS is high, and RAIL_OK follows after the delay. EN_SEQ rises
  and sd_seq leaves reset with its flops already cleared. rail_h rises and FORCE_ALL falls,
  and sd_seq then runs its normal sequence. The header and detector add tens of ns to the
  wake time.
- Disable. EN low drops EN_SEQ at once, so every flop is cleared. en_h falls, FORCE_ALL rises
  and every core shifter takes the off pattern. The header turns off and the clamp pulls
  VDDS to 0 V. RAIL_OK falls after the delay and is low before the next wake.
- VDDD lost while enabled. LOST rises and forces both extra shifters, so FORCE_ALL goes high
  and the header's gate goes to VDD. On VDDD's return EN_SEQ and RAIL_OK stay low until LOST
  has fallen, and the wake then runs as above with a full reset.
- VDD below the VDD_OK threshold. sd_seq is held in reset through VDD_OK, as in the first
  cut.

Review of the plan
------------------

The plan was reviewed before it was built. The review simulated a minimum version of sd_pwr
with the present sd_ls, sd_por and sd_seq.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - How it is met
     - State
   * - P1
     - A VDDD dropout of 6 us at fast_hot leaves LOST low (it rises 110 to 120 us after a
       drop). FORCE_ALL stays low, the flops lose their state on VDDS, and on the return
       EN_SEQ follows VDDD, so no reset is ever asserted.
     - serious
     - RAIL_OK and EN_SEQ include NOT LOST, and LOST forces the EN and rail shifters. This
       holds only once LOST is fast. sd_por has a PMOS whose gate is coupled to VDDD, and
       LOST rises 22 to 70 ns after VDDD passes 0.9 V on a 100 ns drop and 88 to 569 ns
       after it on a 1 us drop at every corner (sd_por notes). With the clamps M35 and M36
       the dropout decks of the supply-order bench pass at tt, slow_cold and fast_hot.
     - met
   * - P2
     - On a slow VDDD ramp LOST falls at 0.56 to 0.79 V, where sd_ls takes microseconds,
       and sd_seq runs. READY rises before pu, the reset release and the plates reach the
       core.
     - serious
     - The same NOT LOST terms, once LOST has an absolute threshold of about 0.90 to
       0.95 V. sd_por now compares VDDD with taps of a bandgap string, and on 1 ms ramps
       LOST rises at 0.85 to 0.94 V and falls at 0.95 to 1.02 V of VDDD at every corner
       (sd_por notes).
     - met in por_block and in the ramp decks at tt, slow_cold and fast_hot
   * - P3
     - With VDD_OK at 2.3 to 2.7 V the reset can finish far below the final VDD, and the
       input pair's nwell on VDD then moves OUT by up to 171 mV.
     - serious
     - VDD_OK's rising threshold near 2.85 to 2.95 V and its falling one within 2.3 to
       2.7 V. The change to the input pair's bulk belongs to sd_fc and is not part of this
       work.
     - open, see the sd_por notes
   * - P4
     - ipd reads while VDDS still decays on leakage, and a detector with an hv input on
       VDDS draws up to 1.36 uA as VDDS passes 0.65 V.
     - minor
     - The clamp on en_hb, and a detector whose pull-down is cut by EN.
     - met by construction
   * - P5
     - READY comes from a cell on VDDS and is undriven while the rail is off.
     - minor
     - READY = READY_SEQ AND EN_SEQ on VDDD.
     - met by construction

The review's dropouts of 2 to 200 us and its slow VDDD ramp with EN high are now decks of
the supply-order bench, with their results in the supply-order notes. Its 1 ms VDD ramp with
OUT checked afterwards is not built yet.

READY on a VDDD return at slow_cold
-----------------------------------

The supply-order dropouts of 2, 6 and 20 us and vddd_lost failed at slow_cold: READY rose
for about 20 ns as VDDD came back, with no reset at the core (early_ready = 1). LOST was high
throughout and the core was forced off, but below about 0.75 V of VDDD the hv gates on VDDD
do not switch. Their internal nodes start at 0 V, so the inverters that drive EN_SEQ, RAIL_OK
and READY leak their outputs up with VDDD through the PMOS, and at slow_cold READY reached
0.55 V at 0.76 V of VDDD before the NAND took over (a run of the dropout_2us deck with the
internal nets saved). At tt and fast_hot the gates switch before READY reaches half of VDDD,
so the same decks passed.

M35 and M36 clamp READY and EN_SEQ while LOST is high. With them dropout_2us at slow_cold
reads early_ready = 0 and a single READY rise (``signoff sim
benches/supply_order/supply_order.toml order_dropout_2us --corner slow_cold``). In normal
operation LOST is low and the clamps are off. In power-down READY and EN_SEQ are low, so the
clamps add no leakage.

Solver stop on the switched rail
--------------------------------

With the sequencer on VDDS, ipd at fast_hot and wake at slow_cold stopped with 'timestep too
small' at the start of a CLK edge (275 ns, 650.9 ns), on node vcm, in runs whose decks still
had chgtol = 1e-15. An earlier version of sd_pwr also stopped there with chgtol = 1e-16, and
gmin = 1e-15 moved the stop to 325 ns. Backward Euler (maxord = 1) finished ipd at fast_hot
on the first version of sd_pwr, but stopped the version as built at 275 ns, and with chgtol =
1e-16 as well it passed that point but ran past the sign-off run's 30 minute time-out.

On sd_pwr as built, the decks of both stops ran through with gear and chgtol = 1e-16 (ipd at
fast_hot to 450 ns and wake at slow_cold to 1.2 us, direct ngspice runs), so the
whole-circuit benches keep that setting (bench notes). It avoids the failing path and does
not cure it.

Results
-------

Power-down (row power_down, ipd at 85 C), each from ``signoff sim signoff/segue.toml ipd
--corner C`` with the whole-circuit solver settings:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before gating
     - First sd_pwr (no review changes)
     - sd_pwr as built
   * - tt
     - 78.9 nA
     - 7.76 nA
     - 6.50 nA
   * - fast_hot
     - 494 nA
     - 18.8 nA
     - 20.2 nA
   * - slow_cold
     - 11.7 nA
     - not run
     - 5.11 nA
   * - slow_hot
     - 11.7 nA
     - not run
     - 5.11 nA

The row is taken at 85 C at every corner, so slow_cold and slow_hot read the same. The first
sd_pwr's fast_hot figure came from the deck that ``signoff sim`` wrote, run in ngspice with
maxord = 1. OUT sat within 6 uV of VCM in power-down at every corner.

With sd_pwr as built, wake at tt read 1.156 us (x1) and 1.232 us (x4), with READY at
1.676 us (x4), from ``signoff sim signoff/segue.toml wake --corner tt`` with sd_seq as kit
cells. The other whole-circuit figures come from the CI run in the README. por_block's new
threshold
figures at slow_hot and fast_hot have not been run.
