Design review
=============

The plan of the first release went through a design review before any circuit was drawn, and the review (Design review of the first release) found eleven serious faults, R1 to R11.
A third review of the plan's changes after the switch cells and the sizing landed found five more, T1 to T5, which have rows here too.
This page is our own table of them.
Each row gives the case that failed, how the plan now avoids it, and the test or run that shows the fix.
Where that test does not exist yet, the row names the key in ``signoff/pending`` that stands for it until the test lands.
The figures in this first table are the review's own, from its probe decks, and were not rerun here, except the extracted 29.9 fF and the finger couplings of R7, whose commands are given.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1, no temperature in characterisation
     - One fit per process served both ``ff_cold`` and ``ff_hot``, which are 165 °C apart.
       At ss and 1.62 V the peak Ron falls from 3233 ohm at 27 °C to 506 ohm at 125 °C, and a 27 °C fit would have kept L 0.15 um, whose droop grows from 0.004 mV at 27 °C to 3.32 mV at 125 °C.
     - Serious
     - Characterisation and its fits are keyed by the specification's corners (process, VDD, temperature and passives) as read from the locked limits.
       A process name on ``-corners`` selects every corner of that process.
     - ``una::char`` writes one table a corner under ``char/TAG/DEVICE/CORNER/``, and ``char-corners-process`` in ``tests/char.test`` checks that ``ff`` selects both ``ff_cold`` and ``ff_hot``.
       The proof compares peak Ron at ``tt`` and ``ss_hot`` and droop at ``ss_hot`` and ``ff_hot`` on the committed switches' schematics: on SKY130 426.3 ohm predicted against 427.5 ohm simulated at ``ss_hot``, and droop −0.012 and −0.026 mV against −0.014 and −0.026 mV at ``ff_hot``; on SG13G2 1117 against 1120 ohm, and +0.359 and −0.096 mV against +0.356 and −0.094 mV (``tclsh bin/una proof KIT``, tables in ``doc/proof_sky130.md`` and ``doc/proof_sg13g2.md``).
   * - R2, droop with the input above the supply
     - At ``ss_hot`` the 50/100 um switch at L 0.17 um saw 1.7 V on ``in`` with a 1.62 V rail.
       The pMOS gate then sat 80 mV below its source and leaked 47 nA, so the held value moved +2.10 mV and −1.56 mV in 50 ns against a 0.5 mV limit.
     - Serious
     - The input range is held 0.1 V inside each rail on SKY130 and 0.2 V on SG13G2, at every corner.
       The absolute range at low supply becomes a crossing.
       The off current is characterised at the real hold bias, droop is predicted and measured in both directions at every corner, and Ln and Lp are searched apart.
     - The range is covered now.
       The ``ron`` deck takes both ends from ``{vdd}``, and ``bench-ron-rise-top-*`` and ``bench-ron-rise-bottom-*`` check that the sweep reaches VDD − 0.1 V and 0.1 V at ``tt``, ``ss_hot`` and ``ff_cold``.
       The off current is characterised at the hold bias (``ioff_lo`` and ``ioff_hi`` in every table), and ``char-ioff-droop-*`` in ``tests/char.test`` holds it within 10 % of a droop run at ``ss_hot`` on both kits.
       The ``droop`` bench holds each end of the range with the input at the other end, at every corner, and sign-off's droop row passes on both extracted switches, with 0.024 mV on SKY130 and 0.356 mV on SG13G2 at ``ff_hot`` (``signoff run signoff/tgth_KIT.toml``).
   * - R3, finger width in a loop
     - The sizing chose the finger width that the characterisation had to run at, and only one device at one L was characterised.
       At ``ss_hot`` the same total width gives 505 ohm in 50 um fingers and 351 ohm in 1 um fingers.
     - Serious
     - Each kit table lists its grids of L and finger width (the SKY130 and SG13G2 tables have them now).
       ``una::char`` covers both devices over every corner, L and finger width of the grid, and ``una::size`` searches only that grid and fails with the name of any table it lacks.
     - ``make char`` covers both devices over every corner, L and finger width of each kit's grid, and the tables are committed under ``char/``.
       ``una::size`` searches only that grid, and ``size-one-table-missing`` in ``tests/size.test`` removes one fit and expects its name in the error.
       The proof holds the peak Ron of each device alone, of the plain gate and of the committed switch, all at the committed finger, within 10 % at ``tt`` and ``ss_hot``, and every one of them is met on both kits (``doc/proof_sky130.md``, ``doc/proof_sg13g2.md``).
   * - R4, pedestal read at five points
     - With dummies tuned at five input levels, the pedestal curve at ``tt`` peaked at 2.11 mV at 0.8 V where the five points read 1.58 mV.
       With other ratios it peaked at −3.43 mV at 0.6 V while the five points read 3.11 mV.
     - Serious
     - The pedestal bench and its Monte Carlo sample every 0.1 V over the range (17 points on SKY130 and 9 on SG13G2 at nominal supply).
       The sizing predicts on the same grid, and the proof compares the value, sign and place of the worst point.
     - The ``pedestal`` bench, which ``una::bench`` types out from ``benches/tg/pedestal.sp``, and its Monte Carlo in sign-off on both kits.
       ``bench-pedestal-bump-up`` and ``bench-pedestal-bump-down`` in ``tests/bench.test`` put a bump peaking at 0.63 V, between grid points, through the same deck, which reads it at 0.6 V within 0.5 % of the hand value, once positive and once negative. Five points would have read two thirds of it at 0.5 V.
       Both kits meet both rows: SG13G2 with 0.22 mV at ``ff_cold`` and 0.23 mV in the worst of 30 samples, SKY130 with 2.79 mV at ``ff_hot`` and 1.82 mV in its worst sample.
   * - R5, ``pmos_gate_strap`` uncatchable
     - The pMOS fingers had a gate strap at each end, so removing one strap left every finger on ``phib`` through the other.
       The extracted netlist did not change and LVS could not fail.
     - Serious
     - The fault patch opens the strap so that a group of pMOS fingers loses its gate connection to ``phib`` at every point where it had one.
       Both straps stay in the design.
     - The sign-off of each kit (``signoff run signoff/tgth_KIT.toml``), whose ``faults`` check plants the patch (``tests/faults/pmos_gate_strap.patch`` on SKY130, ``tests/faults/sg13g2_pmos_gate_strap.patch`` on SG13G2) and sees ``lvs`` fail, while ``lvs`` passes on the clean copy.
   * - R6, feedthrough at mid-range only
     - In hold at ``ss_hot`` the plain switch gives −105.9 dB at 0.9 V, but −61.6 dB at 0.1 V and −37.1 dB with 1.7 V on ``in`` above the 1.62 V rail, against −50 dB.
       A longer channel does not help (−42.6 dB at L 1 um).
     - Serious
     - The bench measures at the bottom, middle and top of the range and reports the worst.
       The rail-referenced range of R2 moves the above-rail case to the crossings, and the off conductance near zero Vds enters the feedthrough prediction.
     - The ``feedthrough`` bench at three levels, with known-answer capacitive dividers whose worst level comes first once and last once (``bench-feedthrough-bottom`` and ``bench-feedthrough-top`` in ``tests/bench.test``, within 0.05 dB of the hand value).
       On the extracted switches SG13G2 meets the row (−57.40 dB at ``ff_hot``) and SKY130 misses it (−45.75 dB at ``ff_hot``), open as ``tgth_sky130:spec:feedthrough``.
   * - R7, no feedthrough budget
     - The schematic switch couples nothing from ``in`` to ``out``, but Magic extracts 0.153 fF per um of width between facing source and drain strips on SKY130 (0.267 fF/um on SG13G2).
       Against the 3.2 fF that −50 dB into 1 pF allows, the 50/100 um switch carries 23 fF (about −33 dB) and a 12/12 um SG13G2 switch 6.4 fF (about −44 dB).
     - Serious
     - Peak Ron times off capacitance is the switch's figure of merit, at most 1.9 fs on SKY130 and 4.7 fs on SG13G2.
       ``una::char`` extracts a finger pair of each finger style for its coupling and series resistance, feedthrough becomes a predicted row, and the sizing also ranks low-coupling fingers and the T-switch (with its clamp step counted in the pedestal).
     - The ``feedthrough`` bench on the extracted ``tgth_switch`` in sign-off, which reads −45.75 dB on SKY130 and −57.40 dB on SG13G2 at ``ff_hot``.
       Both committed compromises are drawn with staggered fingers.
       ``signoff extract signoff/tgth_sky130.toml tgth_switch`` puts 6.27 fF of wiring capacitance between ``in`` and ``out`` of the SKY130 cell in 10 um fingers (13.17 fF in the earlier one of 2 um fingers, and 29.9 fF on the 50/100 um starting point with standard fingers), and ``signoff extract signoff/tgth_sg13g2.toml tgth_switch`` puts 1.09 fF on SG13G2.
       ``tclsh bin/una fingers KIT`` extracts a finger pair of each style into ``char/TAG/fingers.tsv`` (0.153 to 0.155 fF/um standard and under 0.012 fF/um staggered on SKY130, 0.127 to 0.145 and under 0.0071 fF/um on SG13G2), and ``tests/fingers.test`` holds the standard coupling to a parallel-strip estimate from the kit's Magic sidewall coefficients.
       Open as ``tgth_sky130:spec:feedthrough``.
   * - R8, proof tolerance on a cancelled residual
     - With dummies the pedestal residual is about 1.5 mV and moves about 1 mV for each 1 % of error in the charge split, while the split itself moves 3 % between corners.
       A correct tool would fail a 35 % bound on that residual, so ``charge_sign_swap`` could never be shown.
     - Serious
     - The proof binds where terms do not cancel (each device alone, the plain gate, the dummies alone, and tracked and held THD of the plain gate).
       The committed sizing is held to 10 % on Ron, a factor of 1.5 on droop and an absolute 1 % of the channel charge over 1 pF on pedestal, and a miss stays as a listed miss.
     - The proof (``una::proof``), which sign-off runs as the bench ``proof``, with the sign comparisons counted apart in ``proof_sign_misses`` (design-review case T2, below).
       On the clean copies no sign comparison misses on either kit, and the fault ``charge_sign_swap`` fails the sign row in sign-off.
       The committed sizing's pedestal is held to 1 % of its channel charge over 1 pF (4.36 mV on SKY130 and 0.12 mV on SG13G2 at ``tt``): SKY130 misses it at 0.2 to 0.5 V and at 1.6 and 1.7 V by up to 7.2 mV, and SG13G2 at 0.2 to 0.5 V by up to 0.47 mV, listed in ``tgth_sky130:spec:proof`` and ``tgth_sg13g2:spec:proof``.
   * - R9, first attempt misses THD
     - The plain 50/100 um gate with its best common dummy ratios (0.59 and 0.58) meets the pedestal at 2.2 mV, but the shape of the residual curve gives −56.0 to −57.9 dBc against −60 dBc.
       While the THD row fails, ``pmos_quarter_thd`` cannot be caught.
     - Serious
     - A schematic scan of the candidate topologies at ``tt``, ``ss_hot`` and ``ff_cold``, with the bench's source and clock, picks the first attempt before the block is laid out.
       The sizing ranks on worst-corner THD built from the 0.1 V pedestal curve, and the fault stays open until the row passes.
     - The scan, which runs the generated benches on its schematic cells, with its results on this page.
       The ``thd`` bench, which ``una::bench`` types out from ``benches/tg/thd.sp``, and its post script ``benches/tg/thd.tcl``, whose known answers are in ``tests/thd.test``, in sign-off on both kits.
       The extracted SKY130 switch reads −53.38 dBc and the SG13G2 switch −53.77 dBc, both at ``ss_hot`` with the extracted ``tgth_cap`` (``make signoff KIT=...``).
       The sizing in use is still the plain gate on both kits, with dummies of 0.57 and 0.54 of the main widths on SKY130, after four attempts on each (Sizing on the benches, below).
       Open as ``unagate:size:sky130``, ``tgth_sky130:spec:thd``, ``tgth_sg13g2:spec:thd`` and ``unagate:faults:sky130:pmos_quarter_thd``.
   * - R10, margins below the proof tolerance
     - Sizing to 522 ohm with a 25 % proof tolerance lets the bench reach 652 ohm.
       Pedestal and droop also rise 11 to 12 % at the low capacitor corner, and the extracted gate-to-strip fringe adds about 0.3 mV of pedestal.
     - Serious
     - Predictions use each corner's capacitor value and the extracted finger terms.
       Every margin is at least the proof's tolerance plus the measured gap to extraction (25 % and 6 dB at first), and the Ron proof is held to 10 %.
     - ``una::predict`` takes each corner's hold capacitance from the kit's MIM corners (``capacitor`` in the kit table) and the finger coupling and series resistance from ``char/TAG/fingers.tsv``, and ``una::size`` applies 25 % and 6 dB.
       ``design/KIT/tgth.predict.md`` holds the predictions of each committed sizing (``tclsh bin/una size KIT -requote``), and ``doc/proof_KIT.md`` the proof's schematic figures beside them, but no file yet sets the extracted figures beside both.
       Open as ``unagate:size:sky130`` and ``unagate:size:sg13g2``.
   * - R11, CI over its budget
     - A ``trnoise`` step under a tenth of the 62 ps time constant stretched the THD deck from 21 s to 4 min 10 s per corner.
       A plain grid of 4×12×12×8×8×4 points at six corners took 19 minutes in Tcl for each kit and topology.
     - Serious
     - The specification benches carry no noise source, and a separate ``ktc`` bench with a 1.7 ns step carries kT/C.
       The dummy ratios are solved by minimax, THD is evaluated only for candidates that pass the cheaper rows, and a timed ``make test`` on two cores is recorded.
     - ``una::predict::minimax`` solves the two dummy ratios as one linear programme over every corner's pedestal grid, built up from the points that bind, and ``una::size`` predicts in full, THD included, at most 24 candidates that pass the cheap rows.
       The ``thd`` deck carries no noise source. The ``ktc`` deck's ``trnoise`` steps every 1.7238 ns, a little longer than the 1.7 ns of the plan, since at 1.7 ns some steps fell on the clock's breakpoints and the default solver stopped on a timestep too small in a hold edge of the SKY130 schematic. On the extracted SKY130 switch the ``ktc`` deck took 518 s at ``tt`` (CI budget, Solvers on the extracted switch), and its row runs at ``tt`` only.
       The CI budget record (CI budget, in ``doc/``) times each stage of ``make test`` on two cores, and every stage that is built stays within its line.
       The proof runs once, inside each kit's sign-off, as the bench ``proof`` at ``tt``, ``ss_hot`` and ``ff_hot`` (design-review case T5), and the CI budget record times it there.
   * - T1, ``-verify`` on a bare schematic sees none of the wiring that decides rows 3, 4 and 6
     - The schematic switch read about −146 dB of feedthrough, while the drawn SKY130 cell's 13.09 fF gave about −38 dB.
       Its 19.49 fF to ``phi`` and 14.95 fF to ``phib`` kept moving ``out`` after the gates opened, by about −2.7 mV at the ends of the range and −7 mV in the middle, so a curve trimmed to zero on the schematic would miss 3 mV after extraction.
     - Serious
     - ``-verify`` simulates each candidate on a schematic with the finger table's series resistance on both sides of each device group and the strips' and wiring capacitance scaled to its geometry, and the committed sizing is drawn, extracted and signed off.
     - The committed sizings' figures on their schematics under ``-verify`` beside the extracted ones (``make size`` or ``tclsh bin/una size KIT -requote -verify 1``, then ``make signoff KIT=...``).
       SG13G2, with ``tgth_cap`` on both sides (``tclsh bin/una size ihp-sg13g2 -requote -verify 1 -into build/rq``, which leaves the committed record of ``make size`` as it is): THD −53.9 against −53.77 dBc at ``ss_hot``, droop 0.355 against 0.346 mV at ``ff_hot``, feedthrough −57.5 against −57.64 dB, pedestal 0.194 against 0.213 mV at ``ff_cold``, peak Ron 1120 against 1126 ohm.
       SKY130, with ``tgth_cap`` on both sides: pedestal 2.13 against 2.71 mV at ``ff_hot``, THD −55.0 against −53.38 dBc at ``ss_hot``, feedthrough −45.5 against −46.06 dB, peak Ron 495 against 462 ohm at ``sf``.
       A SKY130 switch of W 140/200 um, which ``make size`` proposed with the committed switch's wiring terms, read 2.71 mV and −54.0 dBc on its schematic but 7.18 mV and −47.65 dBc extracted, and that gap is open as ``unagate:verify:sky130:layout_gap``.
       The tests ``size-verify-*`` in ``tests/size.test`` stand in for the benches and hold the choice: a candidate that misses on its benches is dropped for the next, one that misses by prediction and meets its benches is kept, and the compromise is the one that misses least over every row, in either order.
   * - T2, one proof figure would hide ``charge_sign_swap``
     - The committed SKY130 pedestal at 1.70 V was +18.2 mV simulated against +2.69 mV predicted, outside the 1 % of the channel charge over 1 pF that the proof allows.
       A single count of misses would then fail on a clean copy, and sign-off could never show the planted fault failing a row that passed.
     - Serious
     - The sign comparisons where terms do not cancel (each device alone, the plain gate without dummies, the dummies alone) count in their own figure, ``proof_sign_misses``, held at 0.
       Every other comparison counts in ``proof_misses``, whose row stays listed while the model misses, and the wiring in ``proof_wiring_misses``.
       The proof runs at ``tt`` and ``ss_hot``, and at ``ff_hot`` for droop, not with ``no_corners``.
     - The bench ``proof`` in ``signoff/tgth_KIT.toml`` on both kits, whose rows ``proof_sign``, ``proof`` and ``proof_wiring`` sign-off judges at those corners, and the fault ``charge_sign_swap`` (``tests/faults/charge_sign_swap.patch``), which the faults check sees fail ``spec:proof_sign`` while the row passes on the clean copy.
       ``proof-charge-sign-swap`` in ``tests/proof.test`` applies the patch to a copy of the package and sees the nMOS alone predicted with a positive pedestal, and the other cases of that file hold each bound just met and just missed, the worst point in either order, and a missing curve, a garbled prediction and an unknown kind, which fail.
       The repaired model leaves 7 figure misses on SKY130 (the committed pedestal at six levels and its held THD at ``tt``) and 6 on SG13G2 (the committed pedestal at 0.2 to 0.5 V), listed in ``tgth_sky130:spec:proof`` and ``tgth_sg13g2:spec:proof`` (``tclsh bin/una proof KIT``).
   * - T3, slow clock edges break skew and THD, and the dummy trim moves the edge
     - In a 2 ns edge a 5 % strength difference between the driver's nMOS and pMOS at ``sf`` parts the 50 % points by about 125 ps against 20 ps, and the sampling instant moves with the input by about 1.1 ns/V, which gives HD3 near −56 dBc on SKY130.
       A 0.1 change in ``kdp`` moves 13 % of the gate load on ``phi``, so the edge and the returned charge move after each trim.
     - Serious
     - The gate edge is a variable of the search, from the testbench's 100 ps up in steps of √2 to a bound set before the search.
       The skew bound takes the driver's nMOS-to-pMOS strength ratio from the tables at L min and 1 um, which moves by 20 % on SKY130 and 16 % on SG13G2 at ``sf`` or ``fs``, so linear ramps matched at ``tt`` part their 50 % points by half the edge times that share; with the 25 % margin on 20 ps this gives 160 and 200 ps.
       The THD bound puts a second harmonic of A ω t/(2 VDD) on the held sine when the sampling instant moves by t/VDD per volt, which at −66 dBc gives 328 and 438 ps.
       The split fixtures stop at 200 ps, so no edge beyond it is searched.
       The sizing file holds the edge, the driver is the smallest that reaches it into the gate loads and meets the skew row, and the generated benches drive the clocks with the committed sizing's edge until the clock generator is drawn.
       ``-verify`` trims the dummy ratios on simulated pedestal curves, sizes the driver again and simulates the curves again, for two rounds.
     - ``size-edges-sky130`` in ``tests/size.test`` holds the SKY130 bounds to the hand values above and the edges searched to 100, 141 and 160 ps.
       ``size-trim-known`` trims made-up curves to the hand ratios, ``size-trim-zero-slope``, ``size-trim-not-finite`` and ``size-trim-missing-point`` are refused, and ``size-verify-trimmed`` brings a stand-in's pedestal to zero through ``una::size::verify``.
       ``bench-edge-sizing`` and ``bench-edge-testbench`` in ``tests/bench.test`` check the decks' edge.
       The committed SKY130 sizing takes 141 ps and the SG13G2 one 100 ps (``make size``).
       The skew itself has no bench until ``tgth_clkgen`` is drawn, open as ``unagate:bench:skew``, and ``-verify`` keeps the skew row on its prediction.
   * - T4, wiring terms from the last extraction in a loop
     - The in-to-out wiring of the drawn SKY130 cell, applied to every candidate as a constant, capped every candidate's feedthrough whatever its buses, so the search could never prefer shorter ones, and a committed extraction of an older layout could outlive the sizing it came from.
     - Serious
     - The wiring from ``in`` to ``out`` beyond the strips and from ``out`` to each clock is fitted per finger of the drawn switch (mains and dummies) from the extraction of the committed switch, and scaled by each candidate's finger count.
       ``design/KIT/tgth.wiring.tcl`` and the sizing file name the extraction, and the proof fails when a fresh extraction differs from the terms by more than 10 %.
     - ``una::wiring`` (``make wiring KIT=...``) writes ``design/KIT/tgth.wiring.tcl``: on SKY130 6.27 fF from ``in`` to ``out`` over 47 fingers, 2.87 fF of it strips, and 10.07 and 7.88 fF from ``out`` to ``phi`` and ``phib``; on SG13G2 1.09, 1.16 and 0.91 fF over 15 fingers.
       The earlier SKY130 switch in 2 um fingers gave 0.065 fF per finger from ``out`` to ``phi`` where this one in 10 um fingers gives 0.214 fF, so the terms hold for the committed finger width only, open as ``unagate:wiring:finger_width``.
       Sign-off's ``proof`` bench holds the extraction that the same run has just made to these terms, in the row ``proof_wiring``, held at 0.
       ``proof-wiring-tolerance`` in ``tests/proof.test`` puts extractions 9.9 % and 10.1 % off the terms through that comparison, and ``proof-wiring-sums`` reads a small netlist written in the test against the sum of its capacitors.
       The kit tables' 6.9 fF routing allowance is gone.
   * - T5, the CI budget no longer closed
     - ``-verify`` at five candidates was estimated at about 8 minutes per kit, and the proof was budgeted both as its own stage and inside sign-off, which summed to 63 minutes.
     - Serious
     - ``-verify`` runs only in ``make size``, CI reads the committed sizing and never searches, and the proof runs once, inside sign-off.
     - The ``size`` target of the Makefile is the only caller of ``-verify``, and ``make test`` runs ``tests/all.tcl`` and the two sign-offs only.
       ``make size KIT=ihp-sg13g2`` took 74 s with ``UNA_JOBS=2``, and ``make size KIT=sky130`` 6 min with ``UNA_JOBS=5``, each beside other runs on an eight-core machine.
       The tests of ``-verify`` stand in for the benches with made-up figures and take under a second.
       The CI budget record (CI budget, in ``doc/``) times ``make test`` on two cores.

Topology scan
-------------

Before the block is laid out, the best candidate of each topology on each kit is simulated as a schematic (design-review finding R9).
``tclsh tests/cases/scan/run.tcl`` makes the schematic cells from the sizings in ``tests/cases/scan/TOPOLOGY/TAG/tgth.size.tcl`` (each written by ``tclsh bin/una size KIT -topology TOPOLOGY -best -into tests/cases/scan/TOPOLOGY`` before the repair of the off current in the characterisation, so that the SKY130 plain candidate keeps the L 0.17 um nMOS that the committed switch has replaced with 0.15 um) into ``tests/cases/TAG/scan/``, and runs on them the generated ``pedestal``, ``thd``, ``droop`` and ``feedthrough`` decks of ``tests/cases/TAG/``, which sign-off runs on the extracted switch, at ``tt``, ``ss_hot`` and ``ff_cold``.
In the run quoted below the decks used the testbench's 50 ohm source, ideal 100 ps clock edges and one kit MIM device of 1 pF nominal, which ``tgth_cap``'s schematic has since replaced, the cells carry the finger coupling of ``char/TAG/fingers.tsv`` as a capacitor, and the decks print the pedestal on the 0.1 V grid, the THD of 64 held samples, the droop both ways and the feedthrough at three input levels.
The feedthrough is also run with the drawn switch's wiring, as ``una::wiring`` fits it per finger from the extraction of the committed switch and scales it to each candidate's finger count.
The run below of all 90 decks took 598 s on two cores (``UNA_JOBS=2 tclsh tests/cases/scan/run.tcl``), after the proof's repairs of the characterisation and the model (design-review case T2).
The generated decks drive only ``phi`` and ``phib``, so the bulk-switched gate ties its bodies to ``in`` while ``phi`` is high and to their rails while ``phib`` is high, and they switch on the main gate's own edges.
The T-switch opens both of its gates on the same edge, and its clamp holds the middle node at ``vss``.

.. list-table::
   :header-rows: 1

   * - Kit
     - Topology
     - Candidate (una::size -best)
   * - SKY130
     - plain
     - staggered fingers of 2 um, L 0.17/0.25 um, W 100/284 um, dummies 0.58/0.54
   * - SKY130
     - bulk
     - staggered fingers of 5 um, L 0.17/0.25 um, W 20/50 um, dummies 0.55/0.55
   * - SKY130
     - tswitch
     - staggered fingers of 1 um, L 0.17/0.25 um, W 200/283 um, dummies 0.51/0.48
   * - SG13G2
     - plain
     - staggered fingers of 2 um, L 0.35/0.13 um, W 8/12 um, dummies 0.54/0.55
   * - SG13G2
     - bulk
     - staggered fingers of 2 um, L 0.35/0.18 um, W 4/6 um, dummies 0.53/0.54
   * - SG13G2
     - tswitch
     - standard fingers of 10 um, L 0.35/0.13 um, W 10/20 um, dummies 0.46/0.36

Each cell below gives the simulated figure and then the prediction of ``una::predict`` without wiring, as the schematic has none.
The feedthrough with wiring is set against the prediction as ``una::size`` makes it.
A droop run is refused when its first reading lies more than 20 mV from the tracked level.

SKY130:

.. list-table::
   :header-rows: 1

   * - Topology
     - Corner
     - Pedestal worst (mV)
     - Pedestal ends (mV)
     - THD (dBc)
     - Droop up (mV)
     - Droop down (mV)
     - Feedthrough, schematic (dB)
     - Feedthrough, with wiring (dB)
   * - plain
     - tt
     - +18.22 at 1.70 / +15.29 at 1.70
     - -2.93, +18.22 / -3.78, +15.29
     - -46.5 / -47.8
     - +0.0190 / +0.0178
     - -0.0049 / -0.0045
     - -51.7 / -50.6 at 0.90
     - -41.8 / -40.7 at 0.90
   * - plain
     - ss_hot
     - +15.42 at 1.52 / +5.78 at 1.52
     - -1.64, +15.42 / +1.81, +5.78
     - -44.4 / -51.4
     - +0.0179 / +0.0145
     - -0.0065 / -0.0118
     - -52.4 / -51.5 at 0.81
     - -42.5 / -41.5 at 0.81
   * - plain
     - ff_cold
     - +21.69 at 1.88 / +25.81 at 1.88
     - -3.80, +21.69 / -6.54, +25.81
     - -46.9 / -45.7
     - +0.0235 / +0.0219
     - -0.0060 / -0.0055
     - -51.0 / -49.6 at 0.99
     - -41.1 / -39.7 at 0.99
   * - bulk
     - tt
     - +22.82 at 0.10 / +1.70 at 1.70
     - +22.82, -6.05 / -1.50, +1.70
     - -49.4 / -62.7
     - refused (start +23.9) / +0.0016
     - -0.0007 / -0.0006
     - -64.1 / -63.8 at 0.90
     - -58.0 / -57.7 at 0.90
   * - bulk
     - ss_hot
     - +21.27 at 0.10 / -0.78 at 0.10
     - +21.27, -6.18 / -0.78, +0.47
     - -49.2 / -62.4
     - refused (start +22.1) / +0.0002
     - -0.0024 / -0.0062
     - -65.0 / -64.8 at 0.81
     - -59.0 / -58.7 at 0.81
   * - bulk
     - ff_cold
     - +25.01 at 0.10 / +3.40 at 1.88
     - +25.01, -5.31 / -1.99, +3.40
     - -49.2 / -60.9
     - refused (start +26.3) / +0.0020
     - -0.0008 / -0.0007
     - -63.1 / -62.8 at 0.99
     - -57.0 / -56.7 at 0.99
   * - tswitch
     - tt
     - -119.41 at 0.10 / +20.34 at 1.70
     - -119.41, +89.74 / -12.54, +20.34
     - -35.7 / -47.2
     - refused (start -119.4) / +0.0288
     - refused (start +89.7) / -0.0180
     - -125.1 / -124.2 at 0.90
     - -37.7 / -111.0 at 0.10
   * - tswitch
     - ss_hot
     - -85.34 at 0.10 / +11.86 at 1.52
     - -85.34, +73.66 / -4.97, +11.86
     - -34.7 / -48.5
     - refused (start -85.3) / +0.0151
     - refused (start +73.6) / -0.0355
     - -123.1 / -120.7 at 0.81
     - -38.0 / -107.5 at 0.81
   * - tswitch
     - ff_cold
     - -159.45 at 0.10 / +38.20 at 1.88
     - -159.45, +117.69 / -32.74, +38.20
     - -37.1 / -47.3
     - refused (start -159.4) / +0.0354
     - refused (start +117.7) / -0.0218
     - -127.9 / -127.0 at 0.99
     - -37.2 / -113.8 at 0.99

SG13G2:

.. list-table::
   :header-rows: 1

   * - Topology
     - Corner
     - Pedestal worst (mV)
     - Pedestal ends (mV)
     - THD (dBc)
     - Droop up (mV)
     - Droop down (mV)
     - Feedthrough, schematic (dB)
     - Feedthrough, with wiring (dB)
   * - plain
     - tt
     - -0.27 at 0.80 / -0.45 at 0.20
     - -0.01, -0.25 / -0.45, -0.14
     - -63.4 / -63.2
     - +0.0129 / +0.0128
     - -0.0030 / -0.0030
     - -78.6 / -78.5 at 1.00
     - -58.9 / -58.8 at 1.00
   * - plain
     - ss_hot
     - -0.22 at 0.88 / -0.19 at 0.80
     - +0.08, -0.22 / -0.10, -0.17
     - -55.8 / -55.9
     - +0.0975 / +0.0976
     - +0.0184 / +0.0184
     - -77.9 / -79.2 at 0.20
     - -59.6 / -59.6 at 0.20
   * - plain
     - ff_cold
     - -0.33 at 0.80 / -0.95 at 0.20
     - -0.11, -0.24 / -0.95, -0.01
     - -71.1 / -69.9
     - +0.0610 / +0.0607
     - -0.0100 / -0.0101
     - -77.7 / -77.6 at 1.12
     - -58.0 / -57.9 at 1.12
   * - bulk
     - tt
     - +2.74 at 0.20 / -0.30 at 0.20
     - +2.74, -1.96 / -0.30, -0.12
     - -63.2 / -63.9
     - +0.0065 / +0.0064
     - -0.0017 / -0.0018
     - -84.4 / -84.3 at 0.60
     - -64.3 / -64.2 at 1.00
   * - bulk
     - ss_hot
     - +2.68 at 0.20 / -0.12 at 0.88
     - +2.68, -1.71 / -0.10, -0.12
     - -58.7 / -59.6
     - +0.0491 / +0.0494
     - +0.0093 / +0.0093
     - -84.0 / -85.0 at 0.20
     - -65.0 / -65.0 at 0.20
   * - bulk
     - ff_cold
     - +2.60 at 0.20 / -0.58 at 0.20
     - +2.60, -2.18 / -0.58, -0.07
     - -65.2 / -69.6
     - +0.0307 / +0.0306
     - -0.0059 / -0.0060
     - -83.5 / -83.4 at 1.12
     - -63.4 / -63.3 at 0.66
   * - tswitch
     - tt
     - -3.61 at 0.20 / -0.30 at 0.40
     - -3.61, +3.59 / -0.19, -0.28
     - -55.8 / -62.2
     - -0.0859 / +0.0139
     - -0.2222 / -0.0035
     - -143.0 / -144.4 at 0.20
     - -70.6 / -143.8 at 0.20
   * - tswitch
     - ss_hot
     - -1.68 at 0.20 / -0.55 at 0.88
     - -1.68, +1.43 / +0.21, -0.55
     - -52.5 / -54.5
     - -1.0402 / +0.1366
     - -2.2846 / +0.0214
     - -126.1 / -139.9 at 0.20
     - -71.3 / -139.3 at 0.20
   * - tswitch
     - ff_cold
     - -7.75 at 0.20 / -0.87 at 0.40
     - -7.75, +5.85 / -0.71, +0.23
     - -54.7 / -66.1
     - +0.0531 / +0.0644
     - -0.0437 / -0.0114
     - -145.8 / -146.7 at 0.20
     - -69.7 / -146.1 at 0.20

Counting the pedestal, THD, droop both ways and feedthrough at the three corners, on SKY130 the plain gate misses 6 rows (9 with wiring), the bulk-switched gate 9 (9) and the T-switch 12 (15).
On SG13G2 the plain gate misses 1 (the THD at ``ss_hot``, −55.8 dBc), the bulk-switched gate 1 (the THD at ``ss_hot``, −58.7 dBc) and the T-switch 7, and the scaled wiring adds no miss there.
The plain gate therefore scans best on both kits and is the first attempt.
Its committed sizings come from ``make size``, which holds the best candidates to these benches (Sizing on the benches, below), and both are drawn as ``tgth_switch``.
On SG13G2 the switch has staggered 2 um fingers, L 0.25/0.13 um, W 6/12 um and dummies of 0.54 and 0.52 of the main widths, drawn with the kit's own transistor, guard ring and via generators.
On SKY130 it has staggered 10 um fingers, L 0.15/0.25 um, W 100/200 um, dummies of 0.57 and 0.54 and a gate edge of 141 ps, and the cell contacts each out strip of the main devices over its top third and each in strip over its bottom third, under the out and in buses, and leaves the dummies' strips whole.
Both are clean in DRC and LVS, and the ron bench on their extracted netlists gives the figures below (``make signoff KIT=...``, beside ``design/KIT/tgth.predict.md``).

.. list-table::
   :header-rows: 1

   * - Corner
     - SKY130 predicted
     - SKY130 extracted
     - SG13G2 predicted
     - SG13G2 extracted
   * - ``tt``
     - 418 ohm at 1.04 V
     - 394.5 ohm at 1.06 V
     - 557 ohm at 0.62 V
     - 568.9 ohm at 0.62 V
   * - ``ss_hot``
     - 426 ohm at 0.90 V
     - 401.5 ohm at 0.92 V
     - 1117 ohm at 0.56 V
     - 1125.8 ohm at 0.56 V
   * - ``ff_cold``
     - 264 ohm at 1.18 V
     - 224.2 ohm at 1.20 V
     - 282 ohm at 0.66 V
     - 290.1 ohm at 0.66 V
   * - ``ff_hot``
     - 147 ohm at 0.70 V
     - 68.5 ohm at 1.30 V
     - 313 ohm at 0.50 V
     - 322.4 ohm at 0.46 V
   * - ``sf``
     - 474 ohm at 1.08 V
     - 462.1 ohm at 1.10 V
     - 546 ohm at 0.60 V
     - 556.8 ohm at 0.58 V
   * - ``fs``
     - 374 ohm at 1.00 V
     - 339.2 ohm at 1.02 V
     - 574 ohm at 0.66 V
     - 584.1 ohm at 0.66 V

On SG13G2 the extracted switch lies 1 to 3 % above the prediction, and Magic's SG13G2 rules give diffusion no sheet resistance, so these extracted figures leave out the diffusion beyond each staggered strip's kept contact (``unagate:char:sg13g2:finger_resistance``).
On SKY130 the prediction lies 2.5 to 15 % above the extracted switch, and 2.1 times above it at ``ff_hot``, where the finger table's 667 ohm of series resistance for a staggered pair of 10 um fingers outweighs the channel (``unagate:predict:sky130:ron_wiring``).
Between ``in`` and ``out`` ``signoff extract`` finds 6.27 fF of wiring on SKY130, 2.87 fF of it strips, and 10.07 fF from ``out`` to ``phi`` and 7.88 fF to ``phib``, mostly strips beside gates.
The predictions take all three from the wiring terms that ``una::wiring`` fits to this extraction (design-review case T4).

Sign-off runs the ``settle``, ``pedestal``, ``droop``, ``feedthrough`` and ``thd`` benches beside ``ron`` on both extracted switches, at every corner, with the pedestal's 30 mismatch samples at ``tt``, and ``noise`` and ``ktc`` at ``tt``.
Each bench holds ``out`` with the extracted ``tgth_cap`` (Hold capacitor, below), so the capacitor corners apply, and drives the clocks with the committed sizing's edge.
The worst figures below come from ``make signoff KIT=sky130`` and ``make signoff KIT=ihp-sg13g2`` (``signoff run signoff/tgth_KIT.toml``) on the commit that drew the hold capacitor.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - SKY130
     - SG13G2
   * - ``ron_peak``
     - 600 ohm on SKY130, 1500 ohm on SG13G2
     - 462.1 ohm at ``sf``
     - 1125.8 ohm at ``ss_hot``
   * - ``settling``
     - 40 ns
     - 1.50 ns at ``ss_hot``
     - 4.24 ns at ``ss_hot``
   * - ``pedestal``
     - 3 mV
     - 2.71 mV at ``ff_hot`` (3.19 mV at ``ff_cold`` with the capacitance that the extraction over-counts taken out)
     - 0.21 mV at ``ff_cold``
   * - ``pedestal_mc``
     - 3 mV
     - 1.76 mV in sample 18
     - 0.23 mV in sample 7
   * - ``droop``
     - 0.5 mV
     - 0.023 mV at ``ff_hot``
     - 0.346 mV at ``ff_hot``
   * - ``feedthrough``
     - −50 dB
     - −46.06 dB at ``ff_hot`` (missed at every corner, −48.09 dB at best)
     - −57.64 dB at ``ff_hot``
   * - ``thd``
     - −60 dBc
     - −53.37 dBc at ``ss_hot`` (missed at every corner, −57.36 dBc at best); tracked −59.12 dBc there
     - −53.77 dBc at ``ss_hot`` (missed there only, −61.2 to −61.7 dBc at ``tt``, ``sf`` and ``fs``); tracked −53.92 dBc there
   * - ``hold_noise``, a goal
     - none; sqrt(kT/C) is 64 uV
     - 67.66 uV at ``tt``
     - 75.32 uV at ``tt``
   * - ``ktc_spread``, a goal
     - none; sqrt(kT/C) is 64 uV
     - 62.55 uV at ``tt``, one draw
     - 64.51 uV at ``tt``, one draw
   * - ``hold_capacitance``, recorded
     - none; 1 pF nominal
     - 1.067 pF at ``tt``, 0.927 to 1.220 pF
     - 1.025 pF at ``tt``, 0.927 to 1.124 pF

The THD of the tracked output, sampled just before each hold edge, tells the two kits apart.
On SKY130 the held samples carry 6 dB more distortion than the tracked ones at ``ss_hot`` and 19 dB more at ``ff_hot``, so the charge that the hold edge leaves sets the THD.
On SG13G2 the two are within 0.2 dB at ``ss_hot``, so the on-resistance in track sets it, and a wider or shorter switch is the remedy there, which the droop row forbids (Sizing on the benches, below).
The output noise lies 18 % above sqrt(kT/C) at 1 pF on SG13G2 and 5 % above it on SKY130, both within the 35 % that the specification compares them with.
With the capacitor extracted as capacitance only it read 71.5 and 57.1 uV, so extracting the array's plate and strap resistance added about 4 and 11 uV.
The likely cause is that this resistance parts the ``out`` pin from most of the capacitance above a few GHz, where ``.noise`` still integrates, but no run has separated it.
These runs do not tell how much of the rest comes from the switch's own capacitance on ``out``, from its noise model's excess over a resistor's and from flicker noise above 1 kHz.

The scan shows where the model is still wrong, and each such case is open in ``signoff/pending``:

- The T-switch leaves 85 to 159 mV on SKY130 and up to 7.75 mV on SG13G2, against the predicted 5 to 38 mV and 0.87 mV (``unagate:predict:tswitch``).
  Its in-side gate has no dummies and opens together with the out-side gate, so its charge reaches ``out`` through a gate that is still partly on.
  The prediction assumes the out-side gate opens first, then the in-side gate and the clamp, and no clock generator makes those phases yet (``unagate:tswitch:phases``).
  A run in that order at ``tt``, not kept in the tree, left −10.5 and +4.4 mV at the ends on SKY130 and 1.0 mV on SG13G2, the latter with the earlier SG13G2 candidate's dummies of 0.38/0.18.
  The clamp also makes the out-side nMOS leak with the middle node at 0 V, which the droop prediction leaves out, and the prediction puts the wiring on the path from ``in`` to the middle node rather than from ``in`` to ``out``.
  ``una::size`` leaves the T-switch out of its search unless ``-topology tswitch`` names it.
- The bulk-switched gate's bodies return to their rails on the hold edge itself in the scan, and on SKY130 that leaves +21 to +25 mV at the bottom of the range (+2.6 to +2.7 mV on SG13G2), for which the model has no term, so its THD reads −49.2 to −49.4 dBc against a predicted −60.9 to −62.7 dBc (``unagate:predict:bulk``).
  Its droop up is refused at every SKY130 corner, the first reading lying 22 to 26 mV off the tracked level.
  An earlier scan, on decks of its own that returned the bodies 1 ns before the hold edge, left about 10 mV, and runs at ``tt`` with the return 3, 5 and 10 ns before the edge, not kept in the tree, moved the worst pedestal from +9.8 mV to +5.4, +2.9 and −1.29 mV.
  Those decks also kept the body junctions under 0.3 V of forward bias (at most 211 mV on SKY130 and 150 mV on SG13G2). The generated benches do not measure it.
  ``una::size`` leaves the bulk-switched gate out of its search unless ``-topology bulk`` names it.
- The plain SKY130 candidate of the scan (L 0.17 um nMOS) is now predicted within 4.2 mV of its pedestal at the top of the range at ``tt`` (+15.29 mV against +18.22 mV) and ``ff_cold`` (+25.81 against +21.69 mV), but at ``ss_hot`` only +5.78 against +15.42 mV, which leaves its THD there 7 dB off (−51.4 predicted against −44.4 dBc).
  The committed switch shows the same kind of miss in the proof, where the dummies cancel all but the model's few percent of error on the parts (``tgth_sky130:spec:proof``).
- The plain SG13G2 candidate, which was the committed sizing until ``-verify``, is predicted within 1.2 dB of its THD and within 1 % of its droop at every corner of the scan, but its pedestal of at most 0.33 mV is predicted up to 0.95 mV at ``ff_cold`` (``tgth_sg13g2:spec:proof`` lists the same at ``tt`` and ``ss_hot``).

Before the proof's repairs (design-review case T2), the same scan had the plain SKY130 pedestal at 1.70 V predicted at +2.75 mV at ``tt`` and with the wrong sign at one end or both at every corner, and the SG13G2 droop predicted up to 61 times too small, because the dummies, which are on in hold, leak into ``out`` and the prediction had no term for it.

Sizing on the benches
---------------------

``make size`` holds the five best candidates of each kit to the generated benches on their schematics (``tclsh bin/una size KIT -topology plain -best -verify 5``), and ``design/KIT/tgth.predict.md`` gives every candidate's predicted and simulated figures, row by row and corner by corner.
The schematic carries the finger table's series resistance and the strips' and wiring capacitance scaled to the candidate (design-review case T1), the dummy ratios are trimmed on simulated pedestal curves, and the pedestal and THD run at every corner.
The short list is ranked without the pedestal row, since the trim sets the ratios that the candidate keeps.
On both kits the trim moved the ratios by 0.02 to 0.06 from the model's answer, and on SKY130 the trimmed plain gates read 1.6 to 7.2 mV of pedestal where the model, at the same ratios, predicts 3 to 20 mV.

SG13G2
~~~~~~

No plain SG13G2 gate meets every row with its margins.
THD at ``ss_hot`` is set by the on-resistance in track and wants a wider switch, and the droop at ``ff_hot`` grows with the devices on ``out``.
``make size KIT=ihp-sg13g2`` prints the front of the rows that bind and of those that trade with them, and these of its points show the trade (predicted figures at the worst corner):

.. list-table::
   :header-rows: 1

   * - L n/p (um)
     - W n/p (um), fingers
     - THD at ``ss_hot``
     - droop at ``ff_hot``
     - peak Ron at ``ss_hot``
   * - 0.25/0.18
     - 16/34, 2 um
     - −61.1 dBc
     - 0.817 mV
     - 429 ohm
   * - 0.13/0.13
     - 40/40, 5 um
     - −60.5 dBc
     - 0.901 mV
     - 341 ohm
   * - 0.25/0.18
     - 12/24, 2 um
     - −59.0 dBc
     - 0.619 mV
     - 591 ohm
   * - 0.25/0.18
     - 8/16, 2 um
     - −55.9 dBc
     - 0.425 mV
     - 886 ohm
   * - 0.25/0.13
     - 6/12, 2 um (committed)
     - −53.9 dBc
     - 0.370 mV
     - 1117 ohm
   * - 0.25/0.18
     - 6/12, 2 um
     - −53.6 dBc
     - 0.323 mV
     - 1180 ohm

Reaching −60 dBc at ``ss_hot`` takes 0.82 mV or more of droop at ``ff_hot`` against 0.5 mV, and the gates that keep the droop row's 25 % margin stay at −53.9 dBc or worse.
The five candidates that ran keep the droop row and miss THD, and the committed one misses least over every row: −53.8 dBc at ``ss_hot`` and 0.356 mV at ``ff_hot`` on its schematic, −53.95 dBc and 0.356 mV extracted.
Its droop at ``ff_hot`` is 6.75 nA into 0.95 pF in the prediction's terms: 2.67 nA from the main pMOS, 1.72 nA from the nMOS dummies, 1.53 nA from the pMOS dummies and 0.82 nA from the main nMOS.
The pMOS off current per 2 um finger at the hold bias falls from 0.45 nA at Lp 0.13 um to a floor of 0.27 nA from 0.25 um up, so the out-side diffusion rather than the channel sets it from there.
The dummies, which are on in hold, carry half of the droop, and the nMOS dummies' leakage per finger grows with L (0.28 nA at 0.13 um, 1.06 nA at 0.25 um), which points to a current through the gate oxide, since it grows with the gate's area.
Dummies at a shorter L than their main devices would cut it, and the search does not try that yet (``unagate:size:sg13g2``).

The fourth attempt moves the main pMOS into an n-well of its own, which follows ``in`` while the gate tracks and returns to ``vdd`` in hold, so that the pMOS loses its body effect where Ron peaks (topology ``well``; the README's Sizing section gives its switches, its windows and its terms, and the fourth review below the cases that shaped it).
``make size KIT=ihp-sg13g2`` searches it after the plain gate and holds its five best candidates to their benches (``tclsh bin/una size ihp-sg13g2 -topology well -best -verify 5 -into build/size/well``), and ``tclsh tests/cases/study/well.tcl`` holds three wider gates to the same benches in the same way.
Every candidate's dummies are trimmed on its simulated pedestal curves, which carry the well's return, and the ``bias`` bench runs at every corner on each. Both runs came before the clock generator was drawn, so their benches drove ``phi`` and ``phib`` with ideal ramps of each candidate's edge.
Worst figure and corner of each row on the benches, from those two runs:

.. list-table::
   :header-rows: 1

   * - L n/p (um)
     - W n/p (um), fingers
     - THD at ``ss_hot``
     - droop at ``ff_hot``
     - peak Ron at ``ss_hot``
     - pedestal
     - feedthrough at ``ff_hot``
     - forward bias at ``ff_cold``
   * - 0.25/0.13
     - 16/22, 2 um
     - −57.9 dBc
     - 0.639 mV
     - 355 ohm
     - 1.32 mV (``ss_hot``)
     - −51.5 dB
     - 0.256 V
   * - 0.25/0.13
     - 12/16, 2 um
     - −58.6 dBc
     - 0.487 mV
     - 483 ohm
     - 1.05 mV (``ff_cold``)
     - −53.9 dB
     - 0.240 V
   * - 0.25/0.13
     - 10/20, 2 um
     - −58.5 dBc
     - 0.507 mV
     - 466 ohm
     - 1.32 mV (``ff_cold``)
     - −53.9 dB
     - 0.250 V
   * - 0.25/0.13
     - 8/12, 2 um
     - −58.4 dBc
     - 0.364 mV
     - 675 ohm
     - 0.93 mV (``ss_hot``)
     - −56.5 dB
     - 0.236 V
   * - 0.25/0.13
     - 5/10, 5 um
     - −57.7 dBc
     - 0.276 mV
     - 861 ohm
     - 0.68 mV (``ss_hot``)
     - −61.0 dB
     - 0.226 V
   * - 0.25/0.13
     - 5/15, 5 um
     - −57.5 dBc
     - 0.358 mV
     - 740 ohm
     - 1.03 mV (``ff_cold``)
     - −60.2 dB
     - 0.217 V
   * - 0.18/0.13
     - 5/15, 5 um
     - −57.5 dBc
     - 0.309 mV
     - 740 ohm
     - 1.02 mV (``fs``)
     - −62.0 dB
     - 0.217 V
   * - 0.13/0.13
     - 5/20, 5 um
     - −56.7 dBc
     - 0.381 mV
     - 743 ohm
     - 1.81 mV (``fs``)
     - −60.2 dB
     - 0.229 V

No candidate meets THD, with or without its margin, so the plain gate stays committed.
The best THD at ``ss_hot`` is −58.6 dBc, 4.8 dB better than the committed gate on its schematic (−53.8 dBc), and the best within the droop row's margin is −58.4 dBc at W 8/12 um.
Widening stops helping at about W 12/16 um: the tracked output goes on improving (−60.1, −62.7 and −65.3 dBc at W 8/12, 12/16 and 16/22 um), but the held samples' second harmonic grows (−64.0, −61.4 and −59.4 dBc), since the return's term follows the junction's charge from 0 to VDD − Vin, which is not linear in the input, and two dummy ratios cancel only the part of the curve that their own terms can follow.
The largest forward bias is that of the return switch's well-side p+ on its own well at ``vdd``: between the track edge and the in switch's closing the switched well floats at ``vdd``, and the return switch's gate, rising at the track edge, lifts it by 0.16 to 0.26 V over the corners and candidates.
The two windows never overlap, since the decks drive them apart: the return window comes on a fifth of a clock edge after the in window is off.
The figures on the predicted front, worst corner of each, are these (``make size KIT=ihp-sg13g2``, the well topology's front beside the plain gate's above):

.. list-table::
   :header-rows: 1

   * - L n/p (um)
     - W n/p (um), fingers
     - THD
     - droop at ``ff_hot``
     - peak Ron at ``ss_hot``
   * - 0.25/0.13
     - 8/12, 2 um
     - −58.6 dBc (``ss_hot``)
     - 0.377 mV
     - 660 ohm
   * - 0.25/0.13
     - 12/16, 2 um
     - −58.0 dBc (``ff_cold``)
     - 0.484 mV
     - 475 ohm
   * - 0.25/0.13
     - 5/10, 5 um
     - −57.9 dBc (``ss_hot``)
     - 0.280 mV
     - 832 ohm
   * - 0.18/0.13
     - 5/10, 5 um
     - −56.6 dBc (``ss_hot``)
     - 0.231 mV
     - 890 ohm
   * - 0.25/0.13
     - 4/6, 2 um
     - −54.3 dBc (``ss_hot``)
     - 0.193 mV
     - 1320 ohm

The predictions follow the benches: THD at ``ss_hot`` within 1.0 dB, droop within 2 %, peak Ron within 4 %, and the pedestal within 0.8 mV, with settling predicted at about twice the simulated time since it keeps the plain gate's Ron.
``tests/well.test`` holds the predicted peak Ron with the pMOS's body at its source within 10 % of the ``ron`` bench at ``tt`` and ``ss_hot`` on the W 8/12 um schematic, and the return's term within 35 % of a second simulation, the pedestal curve less that of the same deck with the well held at ``in`` through the hold: 3.63 mV predicted against 3.66 mV at 0.2 V and 0.82 against 0.94 mV at 1.0 V, at ``tt``, with the decks clocked through the committed clock generator (3.38 and 0.90 mV with the earlier ideal clock ramps).
This fourth attempt stays in ``signoff/pending`` under ``unagate:size:sg13g2`` with its best figure, and the switch cell does not draw it.

SKY130
~~~~~~

``tclsh bin/una floor sky130`` finds the least channel charge that a plain gate meeting the peak Ron row at every corner must carry, from the characterised on-conductance and channel charge, whose product does not depend on the width.
It is 0.074 pC in standard 10 um fingers at L 0.15/0.15 um (W 25.7/40.2 um) and 0.082 pC in staggered 2 um fingers (W 24.5/47.1 um).
Over 1 pF that is 74 to 82 mV, which the dummies must cancel to 3 mV, or to 96 %.
The far share of the channel charge at a 100 ps edge spreads by ±0.107 for the nMOS and ±0.055 for the pMOS around its middle over the range and the corners, so one fixed dummy ratio leaves 5.9 mV of the least charge, or 2.2 mV when each level's spread is weighted by its own charge.
The measured split therefore does not put the pedestal out of reach, and the benches agree: the committed gate read 2.13 mV on its schematic and 2.71 mV extracted with the benches' ideal 141 ps ramps, within the row, though 3.19 mV at ``ff_cold`` once the capacitance that the extraction over-counts is taken out (Hold capacitor, below); with the drawn clock generator it misses the row (Clock generator, below).
The least-charge gate's strips couple 0.76 fF from ``in`` to ``out`` in staggered fingers (10.1 fF in standard ones), under the 3.2 fF that −50 dB into 1 pF allows, but it needs the pMOS at L 0.15 um, which leaks far past the droop row at ``ff_hot`` (Characterisation, Off current and the operating point).
With the pMOS at L 0.25 um, every plain gate that ``-verify`` ran with the drawn switch's wiring carries 5.5 fF or more from ``in`` to ``out``, and the committed one 6.27 fF extracted, so feedthrough and peak Ron pull the width apart, and THD follows the pedestal curve that the hold edge leaves.

The four attempts, each held to the benches with ``-verify``, give these best figures of the rows that bind, each the worst corner of the best candidate for that row:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Command
     - Pedestal
     - THD
     - Feedthrough
     - Peak Ron
   * - plain gate, committed (W 100/200 um in 10 um fingers)
     - ``tclsh bin/una size sky130 -requote -verify 1``, with ``tgth_cap``'s schematic
     - 2.13 mV
     - −55.0 dBc
     - −45.5 dB
     - 495 ohm
   * - plain gate, five candidates
     - ``make size KIT=sky130``
     - 2.90 mV (W 140/200 um)
     - −54.0 dBc (W 140/200 um)
     - −45.7 dB (W 100/200 um)
     - met with the margin by four, and by W 100/200 um at 495 ohm without it
   * - bulk-switched gate with its body return, three candidates in 5 um fingers
     - ``tclsh bin/una size sky130 -topology bulk -best -verify 3``
     - 15.8 mV
     - −52.3 dBc
     - −58.3 dB
     - met by all three
   * - T-switch with phased clocks, three candidates in 1 um fingers
     - ``tclsh bin/una size sky130 -topology tswitch -best -verify 3``
     - 7.4 mV
     - −51.1 dBc
     - −35.1 dB
     - met with the margin by two, and by the third at 486 ohm without it
   * - pMOS well switched to ``in`` while tracking, two candidates in 10 um fingers
     - ``tclsh bin/una size sky130 -topology well -best -verify 2 -into build/size/well``
     - 8.74 mV (W 70/70 um)
     - −41.5 dBc (W 70/70 um)
     - −51.0 dB (W 70/70 um)
     - met with the margin by W 40/100 um (413 ohm), and by W 70/70 um at 487 ohm without it

The bulk-switched gate's bodies follow ``in`` through one finger of each type while ``phi`` is high and return to their rails in hold, and the trim drove its nMOS dummies to zero, since the body return's charge outweighs them.
The gate with its pMOS well switched (the SG13G2 fourth attempt above) pays for its well's return on SKY130 with pedestal and THD, since its pMOS there is 70 to 100 um wide where SG13G2's best is 12 um, and its well-side junctions reach 0.35 V of forward bias at ``ff_cold`` (W 70/70 um) and 0.45 V (W 40/100 um), past the ``bias`` bench's 0.3 V.
The T-switch opens its out-side gate on ``phi`` and ``phib`` and its in-side gate and clamp on the same clocks delayed by two inverters, and its droop runs were refused at every corner, the first reading lying more than 20 mV off.
Its feedthrough carries the plain gate's wiring from ``in`` to ``out``, scaled by its fingers, where a drawn T-switch would keep most of it on the middle node, so that figure stands for the schematic only.
These two attempts ran THD at two corners only, before it ran at every corner, and took the wiring terms of the earlier switch in 2 um fingers, whose scaling to other finger widths is open as ``unagate:wiring:finger_width``.
No attempt of the four meets THD or, with a pedestal inside the row, feedthrough, so both stay in ``signoff/pending`` with the committed figures and the attempts named (``tgth_sky130:spec:thd``, ``tgth_sky130:spec:feedthrough``, ``unagate:size:sky130``).

``make size KIT=sky130`` ran three times as the drawn switch changed.
With the wiring terms of the switch in 2 um fingers it proposed W 100/200 um, drawn in 10 um fingers, whose terms are three times the earlier ones per finger from ``out`` to the clocks.
With those terms it proposed W 140/200 um, and with that switch's terms W 100/200 um again.
The two are close on their schematics, but W 140/200 um drawn and extracted read 7.18 mV and −47.65 dBc, against 2.71 mV and −54.0 dBc on its schematic (``unagate:verify:sky130:layout_gap``), so the committed sizing is W 100/200 um, and ``tclsh bin/una size sky130 -requote -verify 1`` wrote its predictions and its figures on its benches as drawn.

Low-threshold devices
~~~~~~~~~~~~~~~~~~~~~

The kit table lists ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` for this study only, and the block keeps the specified devices.
Both are characterised at every corner in 5 um fingers, the nMOS at L 0.17 um and the pMOS at 0.35 um, its shortest model (``tclsh bin/una char sky130 -dev DEVICE -L L -corners "tt ss_hot ff_cold ff_hot sf fs" -w 5``, 16 s each).
``UNA_JOBS=4 tclsh tests/cases/study/lvt.tcl -pairs "lvt standard mixed" -verify 1`` predicts 81 plain gates of each device pair in staggered 5 um fingers (nMOS 15 to 200 um, pMOS 25 to 400 um), with the dummy ratios, driver and edge that the search gives each, and holds the best of each pair to its benches (4 min 53 s).
No gate of the low-threshold pair meets every row, with or without the margins.
``pfet_01v8_lvt`` leaks about 0.48 uA per 5 um finger at ``ff_hot`` near the top of the range, so even its best gate (W 200/25 um) is predicted at 103 mV of droop and −18.3 dB of feedthrough there, and on its benches its droop run at ``ff_hot`` was refused and its feedthrough read −15.8 dB, with 8.8 to 11.7 mV of pedestal and −40.6 to −42.4 dBc.
The only gain is on-resistance, 40 to 630 ohm against 140 to 2100 ohm for the standard pair on the same grid.
The low-threshold nMOS with the standard pMOS at L 0.25 um comes closest: its best gate (W 35/70 um) reads 688 ohm at ``ss_hot``, 1.14 mV of pedestal, −56.0 dBc, 0.13 mV of droop and −49.1 dB on its benches, so it misses peak Ron, THD and feedthrough.
A plain gate of the low-threshold devices therefore does not meet the rows, and the block keeps the specified devices.

Clock generator
---------------

``cells/tgth_clkgen.tcl`` draws the clock generator on both kits, and every bench that sign-off runs drives ``clk`` with the testbench's 100 ps edge into it (README, Clock generator).
Its two paths each hold one inverting and one non-inverting stage before their drivers, a pass gate that is always on for ``phi`` and an inverter for ``phib``, so that the process corners move both alike, and the kit table's ``clkgen`` entry sets the stages' shares of the driver and the pMOS to nMOS ratio.
The entries were chosen on the committed switches' schematics with ``tclsh tests/cases/study/clkgen.tcl KIT DRIVER "KEY VALUE ..."``: the inverter's share moves both edges' gaps together, and the ratio moves the hold edge's against the track edge's.

The gap between the two clocks' 50 % points follows the input, since each clock's load holds the channel of the devices that are on at that level (fourth review, U5).
``una::predict::skew`` now takes the loads at the bottom, middle and top of the range, and still reads far too little: 2.1 ps at ``ss_hot`` where the bench reads 14.3 ps on SKY130 with the 48 um driver, and 1.5 against 13.9 ps on SG13G2 with the 3 um driver; the driver's model predicts edges of 28 to 42 ps where the bench reads 68 to 106 ps (``design/KIT/tgth.predict.md``).
So ``tclsh bin/una size KIT -retrim -verify 1`` takes the driver from the ``skew`` bench, the smallest of the search's list whose worst corner meets the row with its margin, and then trims the dummies on the benches with that driver.
On each kit's committed switch it read, worst corner over the list of drivers, as a share of the 16 ps that the margin leaves:

.. list-table::
   :header-rows: 1

   * - kit
     - driver (um)
     - skew share
     - slower hold edge at ``tt``
   * - SKY130
     - 2, 3, 4, 6, 8
     - 13.47, 13.85, 10.54, 5.37, 3.90
     - 608, 457, 369, 238, 194 ps
   * - SKY130
     - 12, 16, 24, 32, 48
     - 2.57, 2.02, 1.24, 1.08, 0.88
     - 134, 105, 75, 61, 48 ps
   * - SG13G2
     - 2, 3
     - 1.72, 0.86
     - 65, 56 ps

SG13G2 keeps its switch and meets every row that it met with the clock generator in the benches: ``tclsh bin/una size ihp-sg13g2 -retrim -verify 1`` chose the 3 um driver, a 56 ps edge and dummies of 0.56 and 0.53, and sign-off on the extracted cells reads 5.3 to 12.1 ps of skew, 0.267 mV of pedestal at ``ff_hot``, 0.241 mV in the worst Monte Carlo sample, 0.350 mV of droop at ``ff_hot`` and −53.74 dBc at ``ss_hot``, and catches ``clkgen_path_mismatch`` (``make signoff KIT=ihp-sg13g2``).

On SKY130 the clock generator costs the pedestal row, which the switch met with the benches' ideal 141 ps ramps (2.13 mV on its schematic, 2.71 mV extracted).
A real driver's edges are not alike at every level: the 200 um pMOS loads ``phib`` with its channel at the top of the range and not at the bottom, so a driver slow enough for the 141 ps edge parts the two clocks by tens of picoseconds at one end and not at the other, which no dummy ratio can follow, and a driver fast enough to keep them together makes edges of about 50 ps, whose charge split the dummies do not cancel either.
Three drivers, each with its dummies trimmed on the simulated curves of the switch's schematic with the clock generator (``tclsh bin/una size sky130 -retrim -verify 1 -driver 16``, the same with ``-driver 24 -into build/size/retrim24``, and without ``-driver`` for 48 um):

.. list-table::
   :header-rows: 1

   * - driver
     - edge at ``tt``
     - dummies
     - pedestal, worst corner
     - skew, worst corner
     - THD, worst corner
   * - 16 um
     - 105 ps
     - 0.60/0.57
     - 4.99 mV (``ff_hot``)
     - 33.0 ps (``ss_hot``)
     - −48.7 dBc (``ff_hot``)
   * - 24 um
     - 76 ps
     - 0.61/0.57
     - 5.79 mV (``ff_hot``)
     - 20.1 ps (``ss_hot``)
     - −47.0 dBc (``ff_hot``)
   * - 48 um
     - 48 ps
     - 0.60/0.56
     - 6.55 mV (``ff_hot``)
     - 14.3 ps (``ss_hot``)
     - −47.1 dBc (``ff_hot``)

The 48 um driver drawn and extracted reads 4.48 to 8.56 mV of pedestal, 7.71 mV in its worst Monte Carlo sample, 15.8 to 26.7 ps of skew and −48.05 dBc at ``ss_hot`` (``make signoff KIT=sky130`` on that sizing). With the 8 um driver, a scratch extraction of the cell read its edges about a quarter slower than its schematic's, two thirds of that from the supplies' resistance.
SKY130 keeps the 16 um driver, which leaves the least pedestal of the three, and the pedestal, its Monte Carlo and the skew row stay open in ``signoff/pending`` with these attempts.
Drawn and extracted with the 16 um driver, SKY130 reads 5.36 to 6.94 mV of pedestal (``fs``), 7.14 mV in its worst Monte Carlo sample, 17.5 to 40.4 ps of skew (``ss_hot``), −46.68 dBc at ``ss_hot`` and −46.11 dB at ``ff_hot``, and keeps peak Ron (462 ohm at ``sf``), settling (1.88 ns), droop (0.023 mV) and the range, where the ideal ramps had given 2.71 mV, 1.76 mV, −53.37 dBc and −46.06 dB (``make signoff KIT=sky130``).
Since the skew row misses without it, the planted ``clkgen_path_mismatch`` cannot be caught on SKY130 and stays listed; on SG13G2 sign-off catches it.

Hold capacitor
--------------

``cells/tgth_cap.tcl`` draws the 1 pF hold capacitor on both kits through the kit's layout layer, as a square array of unit MIM capacitors from the kit's own generator (``sky130_fd_pr__cap_mim_m3_1``, ``cap_cmim``).
The kit table's ``mim`` entry gives 4 x 4 active units and one ring of dummies round them, and ``una::netlist::unit`` solves the unit's side from the model's area and perimeter terms on a 0.01 um grid, refusing a grid that leaves the active total more than 1 % from 1 pF.

.. list-table::
   :header-rows: 1

   * - Kit
     - Unit
     - One unit at nominal
     - 16 active units
     - Array
     - Area
   * - SKY130
     - 5.44 um
     - 2 fF/um2 x (5.44 + 0.15)^2 = 62.50 fF
     - 999.9 fF
     - 6 x 6, 52.8 x 42.0 um with the out lead
     - 2219.7 um2
   * - SG13G2
     - 6.4 um
     - 1.5 fF/um2 x 6.4^2 + 0.04 fF/um x 25.6 um = 62.46 fF
     - 999.4 fF
     - 6 x 6, 52.8 x 54.1 um with the out lead and ties
     - 2857.6 um2

The units sit at the generator's own spacing.
The gap between the two middle rows is widened (1.0 um on SKY130, 3.0 um on SG13G2) into a lane by which ``out`` leaves the array on the top plates' metal between two dummies, which on SG13G2 needs TopMetal1's 1.64 um of width and spacing (TM1.a, TM1.b).
Since the lane is the middle of the array, the units stay symmetric about its centre.
``out`` runs down each active column and along the lane, and every bottom plate is joined to its neighbours by 2 um straps rather than a sheet, which on SG13G2 would pass the 30 um that Metal5 may run without slits.
Each dummy's top plate goes to ``vss``: on SKY130 through the metal4 strip that the generator draws beside every unit for its bottom plate, on SG13G2 through a TopMetal1 tab past the array's edge and a TopVia1 down to a Metal5 tab of its own bottom plate.
Both kits' cells pass DRC, LVS (36 devices, the 20 dummies shorted) and extraction with wire resistance in ``signoff run``.

``rules/centroid.py`` finds the active units from the drawn metal, as the units whose MIM connects through its top contact to the metal where ``out`` is labelled, and fails when their centroid lies more than 0.01 um from the centre of all units or when a unit on the array's edge is active.
Both built cells pass with an offset of 0.0000 um (``tclsh bin/una rule centroid KIT``).
``rules/guard_ring.py`` holds every gate of ``tgth_switch`` inside a closed tap ring of the opposite type, contacted to the first metal (li1 on SKY130, Metal1 on SG13G2) along every side at no more than the generator's 0.34 um pitch.
The generators leave each ring's corners without contacts, so a side may start and end up to two pitches from its corner.
Both built switches pass, SKY130 with 16 nMOS and 31 pMOS gates, SG13G2 with 5 and 10 (``tclsh bin/una rule guard_ring KIT``).
``make test`` runs both rules on both kits' cells through ``make signoff``, and ``tests/centroid.test`` and ``tests/guard_ring.test`` plant their faults in small GDS files.

The ``capacitance`` bench reads the extracted cell with an AC current at 1 MHz, at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - SKY130
     - SG13G2
   * - ``tt``, ``sf``, ``fs``
     - 1.0666 pF
     - 1.0253 pF
   * - ``ss_hot`` (capacitors high)
     - 1.2198 pF
     - 1.1240 pF
   * - ``ff_cold``, ``ff_hot`` (capacitors low)
     - 0.9266 pF
     - 0.9268 and 0.9274 pF

The same deck on the cells' schematic reads 0.9999 and 0.9994 pF at ``tt`` (``tests/bench.test``), the hand sums of the table above.
On SG13G2 the extraction adds 23.1 fF from ``out`` to ``vss`` and 2.8 fF to the substrate, the wiring that TopMetal1 and its tabs make over Metal5.
On SKY130 it adds 64.1 fF and 2.5 fF, of which 57.1 fF is metal4 over metal3 inside the units' capm, which the top plate shields.
The kit's Magic rules for sky130A order the capm plane after every metal, so no overlap is ever shielded by it, while the SG13G2 rules put MIM between Metal5 and TopMetal1.
The count agrees with what the rules give the 16 top plates (84.03 aF/um2 over 408 um2 and 70.52 aF/um along 323 um), and a scratch variant with top plates of half the width (the generator's ``ccov 50``) lost 20.5 fF where the same count gives 22.8 fF.
The SKY130 benches therefore hold ``out`` with 1.067 pF at ``tt`` where the array holds about 1.010 pF.
``UNA_JOBS=8 tclsh tests/cases/study/shield.tcl`` runs the pedestal at every corner and the other binding rows at their worst corners on the extracted cells, with and without the 57.1 fF.
Without it, the pedestal reads 3.19 mV at 1.88 V at ``ff_cold`` and 3.02 mV at 1.6 V at ``ff_hot``, past the 3 mV that sign-off passes at 2.71 mV, because the main devices' share of their channel charge moves with the hold capacitance and the dummies' charge does not.
The other corners stay under 1.64 mV, and feedthrough reads −45.66 dB, THD −53.45 dBc and settling 1.46 ns, which keep their verdicts.
Eight neighbouring pairs of dummy ratios (0.55 to 0.57 for the nMOS, 0.52 to 0.54 for the pMOS), each drawn and extracted in a scratch copy, read 3.88 to 9.47 mV at their worst corner as extracted, since one step of 0.01 moves an end of the curve by 1.3 to 4 mV there, so the committed pair stays, and a trim on the sizing's 0.01 grid does not win the margin back.
This is open as ``unagate:extract:sky130:capm_shield``, beside the gap between the schematic and the drawn switch (``unagate:verify:sky130:layout_gap``).

The small units also spread more over the capacitor corners than one square did, since the model's side growth moves with the corner as well as its area term (+0.095 and −0.095 um a side on SKY130).
The SKY130 capacitor factors of the kit table, which the predictions take, are the array's: 1.153 and 0.860, where 1.115 and 0.89 held for the area term alone.
SG13G2's corners move the area term only, and its factors stay at 1.1 and 0.9.

Before and after the drawn capacitor, the worst figures of each row on the extracted switch (``make signoff KIT=...``, the single MIM device on commit cdd0462 and ``tgth_cap`` with wire resistance on the commit that drew it):

.. list-table::
   :header-rows: 1

   * - Row
     - SKY130 before
     - SKY130 after
     - SG13G2 before
     - SG13G2 after
   * - ``ron_peak``
     - 462.1 ohm, ``sf``
     - 462.1 ohm, ``sf``
     - 1125.8 ohm, ``ss_hot``
     - 1125.8 ohm, ``ss_hot``
   * - ``settling``
     - 1.43 ns, ``ss_hot``
     - 1.50 ns, ``ss_hot``
     - 4.15 ns, ``ss_hot``
     - 4.24 ns, ``ss_hot``
   * - ``pedestal``
     - 2.79 mV, ``ff_hot``
     - 2.71 mV, ``ff_hot``
     - 0.219 mV, ``ff_cold``
     - 0.213 mV, ``ff_cold``
   * - ``pedestal_mc``
     - 1.82 mV, sample 10
     - 1.76 mV, sample 18
     - 0.231 mV, sample 7
     - 0.226 mV, sample 7
   * - ``droop``
     - 0.0238 mV, ``ff_hot``
     - 0.0231 mV, ``ff_hot``
     - 0.356 mV, ``ff_hot``
     - 0.346 mV, ``ff_hot``
   * - ``feedthrough``
     - −45.75 dB, ``ff_hot``
     - −46.06 dB, ``ff_hot``
     - −57.40 dB, ``ff_hot``
     - −57.64 dB, ``ff_hot``
   * - ``thd``
     - −53.58 dBc, ``ss_hot``
     - −53.37 dBc, ``ss_hot``
     - −53.95 dBc, ``ss_hot``
     - −53.77 dBc, ``ss_hot``

Second review
-------------

A second reading of the plan against the specification raised five more cases.
Each was run on the starting sizing (50/100 um at L 0.17 um, 0.45 dummies, 1 pF, 50 ohm source, 100 ps edges) with the decks in ``tests/cases/sky130/review/``.
They run through the project's one deck runner, from the project root, as ``tclsh bin/una run tests/cases/sky130/review/DECK -corner CORNER``.
A corner outside the specification is given as a list, such as ``-corner "process ss vdd 1.62 temp -40"`` for slow and cold.
The clocks and the body switches in these decks are ideal, and no well or bipolar device is modelled.
``tests/review.test``, which CI runs, holds every figure quoted below to the digits given here, and compares each kind of figure with a second simulation:
the review's Ron deck gives 484.98 ohm at ``ss_hot`` where the ``ron`` bench gives 484.45 ohm on the schematic (its netlist giving each finger its drain and source areas, clocked through the committed clock generator),
the fingered pedestal deck +50.0 mV where single wide devices give +49.8 mV (``ff_cold``, 1.7 V),
the transient droop +2.60 mV where the operating-point leakage gives +2.89 mV over the same 50 ns (``ff_hot``, 1.88 V in),
and the track-edge junction current 51 µA at 0.719 V where a DC run at that bias gives 62 µA (``c1_junction_dc.sp -corner tt -params "bias 0.718954"``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - What fails
     - What the run shows
     - What became of it
   * - 1
     - A bulk-switched gate ties its bodies to ``in`` at the track edge while ``out`` still holds the other end of the range, so the body junction on the ``out`` side is forward biased at every edge. The models have the diode but not the parasitic bipolars, so ``settling`` still passes.
     - ``c1_bulk_track_edge.sp -corner tt``: holding 0.1 V with 1.7 V in, the nMOS body reaches +0.72 V over ``out`` with 200 ohm body switches and +0.41 V with 600 ohm. The reverse step gives +0.61 V and +0.31 V on the pMOS.
     - Not built yet. Any bulk-switched gate must keep every body junction under a small forward bias over full-range steps both ways at all corners and crossings, and must tie its bodies to ``in`` only once ``out`` is close to it. Open as ``unagate:review:bulk_body_forward_bias``.
   * - 2
     - Crossings run only the shortest bench, which cannot see a pedestal, droop or body-step miss.
     - At slow and cold, ``c2_ron.sp`` gives a 34.1 kohm peak for the plain gate and 1.20 kohm for the bulk-switched one, so at this sizing ``ron`` does catch the bulk-switched gate. ``c2_body_return.sp`` at the same corner shows the other half: bodies returned to the rails leave +9.4 mV on ``out`` after 1 ns and +2.7 mV after 50 ns (39 ns time constant).
     - Not built yet. Crossings will run the bench of every binding row, and the topology scan includes slow and cold, open as ``unagate:review:crossings_all_benches``. What the committed SKY130 block misses at the crossings is open as ``unagate:crossings:sky130``.
   * - 3
     - The plan stopped the input range at 1.7 V (1.0 V on SG13G2) when VDD is 10 % high, so the top 0.18 V (0.12 V) was never tested.
     - ``c3_pedestal.sp -corner ff_cold`` gives a plain-gate pedestal of +50.0 mV at 1.7 V and +65.1 mV at 1.88 V (+11.1 and +13.8 mV with dummies), and ``c3_droop.sp -corner ff_hot`` a droop of +0.055 mV with 1.7 V in and +2.60 mV with 1.88 V in, five times the 0.5 mV limit.
     - Fixed in the ``ron`` bench, which sweeps from 0.1 V to VDD − 0.1 V at every corner, and held by the project's own row ``ron_range`` (the gap between the swept and the specified ends, at most 1 mV). Every bench that ``una::bench`` writes takes both ends from ``{vdd}`` in the same way. On the committed switch, whose pMOS is 0.25 um long, the ``droop`` bench reads 0.103 mV at ``ff_hot`` on SKY130, which meets the row.
   * - 4
     - A droop bench that moves the input before both gates are off lets ``out`` follow it, and then measures the small leakage of a switch with almost no voltage across it.
     - ``c4_droop_order.sp -corner ff_hot``, with the input stepping to 1.88 V: moving it 0.3 ns after ``clk`` falls, with the gates opening 0.8 ns after it, leaves ``out`` 1.78 V from its tracked level and reads +0.004 mV of droop. Moving it after the gates are off reads +2.60 mV. At ``ss_hot`` and ``tt`` the same deck reads under 0.03 mV in both orders, so there the order changes no verdict (these two runs are not part of ``tests/review.test``).
     - Fixed in the ``droop`` bench, which moves the input 1 ns after both gates are off, opens its 50 ns window 8 ns later, and fails when a first reading lies more than 20 mV from the tracked level. ``bench-droop-early`` in ``tests/bench.test`` runs the deck around a switch that opens about 7 ns late and expects the run to fail. On the committed switches the first readings stay within 12.6 mV of the tracked level at every corner (SKY130 at ``ff_cold``).
   * - 5
     - The plan let a row shown out of reach after three attempts stand at a release, which the requirements forbid.
     - No simulation needed.
     - Already handled. The README states that no release is cut while ``signoff/pending`` holds any row, out of reach or not, and no row of our configuration uses ``out_of_reach``.

Fourth review
-------------

A review of the plan for the SG13G2 gate whose pMOS well follows ``in`` while it tracks found five more cases, U1 to U5 (Design review of the first release, Fourth review).
The gate they shape is the fourth attempt on SG13G2 (Sizing on the benches, above), which no candidate wins, so it is netlisted, predicted and simulated on its schematic, and not drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - What fails
     - What became of it
     - Covered by
   * - U1
     - A return switch drawn in the switched well has its ``vdd``-side p+ forward-biased by VDD − Vin all through track.
     - ``una::netlist`` and ``-verify`` put the return switch, one pMOS finger from ``vdd`` to the well, in a well of its own on ``vdd``, and the in switch's pMOS in the switched well, whose terminals then sit at ``in`` and at the well.
       The ``bias`` bench lists the return switch's well-side p+ on its own well (``bias_well_vdd_v``), which reads the largest forward bias of every SG13G2 candidate at every corner, 0.16 to 0.26 V, when its gate's rise at the track edge lifts the floating well above ``vdd``.
     - The ``bias`` bench's row under ``-verify``; the netlist cases in ``tests/netlist.test``.
   * - U2
     - A switched well drawn inside today's n+ ring shorts ``in`` to ``vdd`` in track, and a ring moved onto the well net passes a rule that checks type, closure and contacts only.
     - ``rules/guard_ring.py`` follows each ring's tap through its contacts, metals and vias to a label, and fails a ring that reaches any net but its own rail: ``vss`` for a p+ ring, ``vdd`` for an n+ ring. Both committed switches pass. The switched well's own tap inside a p+ ring at ``vss`` and an outer n-well ring at ``vdd`` is not drawn, since the gate is not.
     - ``tests/guard_ring.test``: planted rings on ``in``, on no label, on the other rail, with a via missing, on two labels, and a signal ring drawn first and last; the drawing stays open as ``unagate:views:topologies``.
   * - U3
     - An in switch that closes at the track edge forward-biases the ``out``-side p+ by up to 0.92 V on a full-range step, and both well switches on together run about 0.25 mA from ``vdd`` into the source.
     - The decks drive two windows of their own: the in switch from ``wait`` after the track edge, twice the predicted time for ``out`` to come within 0.3 V of ``in``, to the hold edge; the return switch from the end of the in switch's falling edge to the track edge.
       On every SG13G2 candidate the ``out``-side junction stays under 15 mV of forward bias and the windows stay apart at every corner, by 20 ps at the hold edges with 100 ps clock edges and by 40 ps with 200 ps ones.
       The clock generator is to make these windows (``unagate:sg13g2:block``).
     - The ``bias`` bench's rows under ``-verify``, at every corner; its known answers in ``tests/bench.test``.
   * - U4
     - A return 1.2 ns before the hold edge gives back about two thirds of the THD gained.
     - The return window opens once the in window has fallen, after the hold edge, in every deck. The dummies are trimmed on simulated curves that carry the return's term, and the prediction carries it from the junction tables (``una::char::junction``).
     - ``tests/well.test``: the return's term within 35 % of a second simulation at both ends of the range; THD after extraction waits for a candidate that wins.
   * - U5
     - The skew row read only mid-range, where the loads balance.
     - Not built yet: the skew bench comes with the clock generator.
     - Open as ``unagate:bench:skew``, ``tgth_sky130:spec:edge_skew`` and ``tgth_sg13g2:spec:edge_skew``.
