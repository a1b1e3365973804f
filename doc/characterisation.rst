Characterisation
================

The switch devices of both kits are characterised over the whole grid of L and finger width at the six corners of the specification (``make char KIT=sky130`` and ``make char KIT=ihp-sg13g2``, which run ``tclsh bin/una char KIT`` and ``tclsh bin/una fingers KIT``).
The tables and fits are committed under ``char/``, and the Characterisation section of the README describes their columns.
Every figure on this page was read from those committed files, except the figures before the repair of the off current below, which were read from the tables as committed before it.

Fitted models
-------------

The fit takes equation (1) of Fayomi and Roberts (Section 2) with a body-effect term, mobility reduction and a smooth transition below threshold.
Its error is the largest relative error of gds over the main sweep, counted where the device carries at least 10 % of the reference switch's conductance (50/100 um on SKY130, 12/12 um on SG13G2).
The table below gives the fits of one finger of 5 um at the short grid's L (0.17 um on SKY130, 0.13 um on SG13G2), from ``char/TAG/DEVICE/CORNER/L_5.fit.tcl``.

.. list-table::
   :header-rows: 1

   * - Kit, device, corner
     - K' (A/V²)
     - Vt0 (V)
     - gamma (V^½)
     - phi (V)
     - theta (1/V)
     - n
     - cch (F/um²)
     - Largest error
   * - SKY130 ``nfet_01v8`` ``tt``
     - 2.971e-4
     - 0.723
     - 0.267
     - 0.30
     - 0.523
     - 1.78
     - 8.42e-15
     - 1.96 % at 0.95 V
   * - SKY130 ``pfet_01v8`` ``tt``
     - 6.622e-5
     - 0.857
     - 0.267
     - 0.30
     - 0.357
     - 2.47
     - 9.56e-15
     - 0.88 % at 1.7 V
   * - SKY130 ``nfet_01v8`` ``ss_hot``
     - 1.925e-4
     - 0.708
     - 0.379
     - 0.91
     - 0.489
     - 1.70
     - 8.98e-15
     - 2.24 % at 0.899 V
   * - SKY130 ``pfet_01v8`` ``ss_hot``
     - 4.676e-5
     - 0.715
     - 0.514
     - 1.26
     - 0.179
     - 2.39
     - 9.38e-15
     - 0.74 % at 1.52 V
   * - SG13G2 ``sg13_lv_nmos`` ``tt``
     - 2.949e-4
     - 0.488
     - 0.175
     - 0.30
     - 8e-9
     - 1.97
     - 6.87e-15
     - 4.25 % at 0.65 V
   * - SG13G2 ``sg13_lv_pmos`` ``tt``
     - 9.258e-5
     - 0.441
     - 0.252
     - 0.30
     - 0.016
     - 2.09
     - 6.59e-15
     - 1.16 % at 1.0 V
   * - SG13G2 ``sg13_lv_nmos`` ``ss_hot``
     - 2.188e-4
     - 0.471
     - 0.176
     - 0.30
     - 1e-9
     - 1.47
     - 6.01e-15
     - 4.28 % at 0.2 V
   * - SG13G2 ``sg13_lv_pmos`` ``ss_hot``
     - 7.169e-5
     - 0.436
     - 0.246
     - 0.30
     - 2e-10
     - 1.65
     - 6.08e-15
     - 1.26 % at 0.54 V

Over the whole grid the largest error is 7.7 % on SKY130 (``nfet_01v8``, ``ff_cold``, L 0.5 um, 2 um fingers) and 8.6 % on SG13G2 (``sg13_lv_nmos``, ``fs``, L 0.13 um, 1 um fingers), both at the low-conductance end of the fit region.

Two sweeps, with the gate drive differing by a tenth of VDD, are fitted together, so that the gate's part in the threshold can be told from the body's.
Even so, phi sits at the lower end of its allowed range (0.3 to 1.5 V) in most fits, and gamma, phi and Vt0 trade against each other.
The fitted parameters describe gds over the characterised range well, but they are fitting constants and not the kit's own model parameters.
One corner's fit serves another supply of the same process and temperature only as far as that trade holds, and that has not been checked against a run at another supply.

The channel charge per area (``cch``) at the longest L and ``tt`` is held to the oxide capacitance from the kit's oxide thickness by ``char-cox-*`` in ``tests/char.test``.
SKY130 is within 30 %.
On SG13G2 it is 0.62 (nMOS) and 0.60 (pMOS) of the oxide capacitance, and the gate capacitance in inversion (``cgg_on`` less ``cgg_off``) of the same table gives the same ratio, so the gap comes from the models and not from the charge fixture.
Both SG13G2 cases are listed misses in ``signoff/pending``.

Off current and the operating point
-----------------------------------

Each fixture of the device deck is a circuit of its own, but ngspice solves them as one, so a fixture whose operating point does not converge spoils the others' (``benches/char/device.sp``).
The load side of each charge-split fixture met the rest of the circuit only through the channel.
For the SKY130 nMOS at ``ff_cold`` and L 0.15 um, Newton, gmin stepping and source stepping all failed at the first point of every dc sweep, and ngspice took that point from its transient operating point.
The tables of that device, corner and L then held an off current at 0.1 V, where both terminals of the fixture sit at 0.1 V and no channel current can flow, and ``una::size`` judged every L 0.15 um candidate on that leakage.
Near the top of the range, where the channel is almost off, the load side converged within the default tolerance but away from the input: 0.20 V below it at 1.7 V in the SKY130 nMOS run at ``tt``, L 0.35 um, 10 um fingers, which moved the split charges there.
An inductor of 1 H from each load to its near side now pins the load in dc and changes the split by under 1e-18 C, and every operating point of the deck converges.

The four tables that were wrong, as committed before the repair and as ``make char KIT=sky130`` now writes them, at 0.1 V:

.. list-table::
   :header-rows: 1

   * - ``char/sky130/nfet_01v8/ff_cold/``
     - ``ioff_lo`` before
     - ``ioff_lo`` after
     - ``ioff_hi`` before
     - ``ioff_hi`` after
     - ``gds_weak_pos`` / ``gds_weak_neg`` before
     - after
   * - ``0.15_1.tsv``
     - 2.40e-7 A
     - -1.00e-13 A
     - 3.19e-6 A
     - -1.88e-12 A
     - 1.01 / 2.22 mS
     - 1.62 / 1.62 mS
   * - ``0.15_2.tsv``
     - 4.68e-7 A
     - -1.00e-13 A
     - 6.22e-6 A
     - -1.88e-12 A
     - 2.13 / 4.45 mS
     - 3.29 / 3.29 mS
   * - ``0.15_5.tsv``
     - 1.07e-6 A
     - -1.00e-13 A
     - 1.59e-5 A
     - -1.88e-12 A
     - 5.92 / 11.20 mS
     - 8.57 / 8.58 mS
   * - ``0.15_10.tsv``
     - 1.64e-6 A
     - -1.00e-13 A
     - 3.16e-5 A
     - -1.88e-12 A
     - 16.46 / 26.63 mS
     - 21.56 / 21.57 mS

At ``ff_cold`` what is left at that point is the current of ngspice's gmin (1e-12 S) at 0.1 V and 1.88 V, since the leakage at −40 °C lies far below it.
``una::char`` now refuses a table whose ``ioff_lo`` at the first point exceeds 10 nA per um of finger width, with the device, corner, L and width named; over both kits' committed tables the largest is 0.13 nA per um (SG13G2 pMOS at ``ff_hot``, 10 um fingers).
``char-ioff-bound-*`` in ``tests/char.test`` hold the bound just under and just over it, and plant the deck without its inductors (``tests/faults/char_no_load_tie.patch``).
That planted deck gave the wrong table again and was refused until the split fixtures became single fingers (below): since then every operating point converges without the inductors too, the planted deck gives a clean table, and ``char-ioff-bound-planted`` is a listed miss in ``signoff/pending``.
``char-ioff-op-*`` compare the 10 um table's ``ioff_lo`` and ``ioff_hi`` at the first, the middle and the last point with an operating point of one finger at the same bias (``tests/cases/char/ioff_op.sp``), within a factor of 2.

With the repaired tables ``make size KIT=sky130`` moves the nMOS of its best compromise from L 0.17 to 0.15 um and its dummies from 0.58 to 0.57 of the main width.
It also proposed 1 um fingers at first, which the switch cell cannot draw, since each half of a finger's strips must hold a row of via1 under the split buses.
``una::size`` now keeps only sizings that the cell's own rule (``tgth_switch::fault`` in ``cells/tgth_switch.tcl``) passes, and ``size-drawable-*`` in ``tests/size.test`` hold that rule at 1.41 and 1.42 um and at one and two fingers.

The hold node and the charge split
----------------------------------

The proof (``doc/proof_sky130.md`` and ``doc/proof_sg13g2.md``, written by ``make proof``) showed three gaps between the tables and a switch on its hold node, and the device deck was changed for each.
Every table of both kits was written again by ``make char KIT=sky130`` and ``make char KIT=ihp-sg13g2`` after the change; the fits' conductance parameters and errors did not move, and the figures below are read from the tables as committed before and after.

* The hold node is more than the hold capacitor.
  After the hold edge the SKY130 switch's main devices (off) and dummies (on) add 0.36 pF at 0.1 V and 0.68 pF at 1.7 V, which a run of the dummies alone with 1 pF and with 2 pF of hold capacitance showed before any column existed (``tt``).
  Two columns now give that capacitance per finger at 1 MHz: ``cout_off``, one terminal of an off device with the other terminal and the gate held, and ``cout_on``, both terminals of an on device joined.
  For the committed SKY130 switch they add to 0.37 pF at 0.1 V and 0.71 pF at 1.7 V.
* The far share grows with the load on the far side.
  The plain SKY130 gate's pedestal times its node capacitance gave 264 fC at 1.7 V with 1 pF and 291 fC with 2 pF (``tt``).
  The split fixtures run once more into twice the load (``qfar2x_Sps``), and the prediction takes the far share along the line through both at the node's own capacitance.
* The fixture was not the switch.
  It was one device of as many fingers as the reference switch (``nf``), where the switch's netlist and layout hold separate fingers, and it counted only the charge that reached its load, where the finger's own far terminal keeps a share that a hold node holds too.
  The fixture now runs one finger from the source times the finger count into the load over it, which is what identical fingers in parallel see, and scales the far charge by one plus ``cout_off`` over that load.

``qfar_100ps`` per 2 um finger at ``tt``, before and after:

.. list-table::
   :header-rows: 1

   * - Table
     - Input
     - Before
     - After
   * - ``char/sg13g2/sg13_lv_nmos/tt/0.35_2.tsv``
     - 0.2 V
     - -1.824 fC
     - -2.264 fC
   * - ``char/sg13g2/sg13_lv_nmos/tt/0.35_2.tsv``
     - 0.975 V
     - +0.308 fC
     - -0.098 fC
   * - ``char/sky130/nfet_01v8/tt/0.15_2.tsv``
     - 0.1 V
     - -1.287 fC
     - -1.348 fC
   * - ``char/sky130/pfet_01v8/tt/0.25_2.tsv``
     - 1.65 V
     - +1.687 fC
     - +1.781 fC

A dummy is on in hold with both terminals on ``out``, so its leakage there is not the off current of a main device: ``ileak_on`` gives the dc current out of both terminals joined with the device on.
On SG13G2 it is 121 pA per 2 um nMOS finger at 0.2 V and ``tt``, where the gate sits 1 V above the channel, and with it the proof's droop comparisons at ``ss_hot`` and ``ff_hot`` come within 1 % on the committed SG13G2 switch, where the prediction had been 0.224 mV against 0.475 mV simulated up at ``ff_hot``.

Finger styles
-------------

``tclsh bin/una fingers KIT`` draws a pair of nMOS fingers at the kit's minimum L in each style, through the kit's layout layer and so exactly as the switch cell draws its main devices, extracts it in Magic, and writes ``char/TAG/fingers.tsv``.
The strips are the contact and local interconnect up to Metal1 on SKY130 and the contact and Metal1 on SG13G2, and the switch's buses run above them in Metal2.
The coupling below is between the source and drain strips, per um of device width.

.. list-table::
   :header-rows: 1

   * - Kit
     - Style
     - Coupling, 1 um fingers
     - Coupling, 10 um fingers
     - Series resistance of the pair, 1 um / 10 um fingers
   * - SKY130
     - standard
     - 0.155 fF/um
     - 0.153 fF/um
     - 119 / 12.1 ohm
   * - SKY130
     - staggered
     - 0.0119 fF/um
     - 0.0096 fF/um
     - 357 / 667 ohm
   * - SG13G2
     - standard
     - 0.127 fF/um
     - 0.145 fF/um
     - 8.50 / 0.880 ohm
   * - SG13G2
     - staggered
     - 0.0070 fF/um
     - 0.0066 fF/um
     - 25.5 / 2.55 ohm

Staggered contacts cut the coupling 13 to 16 times on SKY130 and 18 to 22 times on SG13G2.
The series resistance is the on-resistance of the pair extracted with Magic's resistance network less that of the same devices without it.
On SKY130 that network ties the shared drain strip to its device across the strip, so most of the drain diffusion is left out and the staggered figure is a lower bound.
On SG13G2 Magic's extraction rules give plain diffusion no resistance, so the figure holds contacts and metal only.
Both gaps are open in ``signoff/pending`` under ``unagate:char:KIT:finger_resistance``.
