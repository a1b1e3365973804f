Design review
=============

The plan of the first release went through a design review before any circuit was drawn, and the review (Design review of the first release) found eleven serious faults, R1 to R11.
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
       ``make proof``, which compares Ron and droop at ``ss_hot`` and ``ff_hot``, is open as ``unagate:proof:sky130`` and ``unagate:proof:sg13g2``.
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
       The droop bench is open as ``unagate:bench:droop`` and ``tgth_sky130:spec:droop``.
   * - R3, finger width in a loop
     - The sizing chose the finger width that the characterisation had to run at, and only one device at one L was characterised.
       At ``ss_hot`` the same total width gives 505 ohm in 50 um fingers and 351 ohm in 1 um fingers.
     - Serious
     - Each kit table lists its grids of L and finger width (the SKY130 and SG13G2 tables have them now).
       ``una::char`` covers both devices over every corner, L and finger width of the grid, and ``una::size`` searches only that grid and fails with the name of any table it lacks.
     - ``make char`` covers both devices over every corner, L and finger width of each kit's grid, and the tables are committed under ``char/``.
       ``una::size`` searches only that grid, and ``size-one-table-missing`` in ``tests/size.test`` removes one fit and expects its name in the error.
       The proof's Ron comparison at the committed finger is open as ``unagate:proof:sky130``.
   * - R4, pedestal read at five points
     - With dummies tuned at five input levels, the pedestal curve at ``tt`` peaked at 2.11 mV at 0.8 V where the five points read 1.58 mV.
       With other ratios it peaked at −3.43 mV at 0.6 V while the five points read 3.11 mV.
     - Serious
     - The pedestal bench and its Monte Carlo sample every 0.1 V over the range (17 points on SKY130 and 9 on SG13G2 at nominal supply).
       The sizing predicts on the same grid, and the proof compares the value, sign and place of the worst point.
     - A known-answer pedestal curve that peaks between the old grid points, and the sign-off rows.
       Open as ``unagate:bench:pedestal``, ``tgth_sky130:spec:pedestal`` and ``tgth_sky130:spec:pedestal_mc``.
   * - R5, ``pmos_gate_strap`` uncatchable
     - The pMOS fingers had a gate strap at each end, so removing one strap left every finger on ``phib`` through the other.
       The extracted netlist did not change and LVS could not fail.
     - Serious
     - The fault patch opens the strap so that a group of pMOS fingers loses its gate connection to ``phib`` at every point where it had one.
       Both straps stay in the design.
     - SKY130 sign-off (``signoff run signoff/tgth_sky130.toml``), whose ``faults`` check plants the patch and sees ``lvs`` fail, while ``lvs`` passes on the clean copy.
       The SG13G2 copy is open as ``unagate:faults:sg13g2:pmos_gate_strap``.
   * - R6, feedthrough at mid-range only
     - In hold at ``ss_hot`` the plain switch gives −105.9 dB at 0.9 V, but −61.6 dB at 0.1 V and −37.1 dB with 1.7 V on ``in`` above the 1.62 V rail, against −50 dB.
       A longer channel does not help (−42.6 dB at L 1 um).
     - Serious
     - The bench measures at the bottom, middle and top of the range and reports the worst.
       The rail-referenced range of R2 moves the above-rail case to the crossings, and the off conductance near zero Vds enters the feedthrough prediction.
     - The ``feedthrough`` bench at three levels, with a known-answer capacitive divider whose worst level comes first once and last once.
       Open as ``unagate:bench:feedthrough`` and ``tgth_sky130:spec:feedthrough``.
   * - R7, no feedthrough budget
     - The schematic switch couples nothing from ``in`` to ``out``, but Magic extracts 0.153 fF per um of width between facing source and drain strips on SKY130 (0.267 fF/um on SG13G2).
       Against the 3.2 fF that −50 dB into 1 pF allows, the 50/100 um switch carries 23 fF (about −33 dB) and a 12/12 um SG13G2 switch 6.4 fF (about −44 dB).
     - Serious
     - Peak Ron times off capacitance is the switch's figure of merit, at most 1.9 fs on SKY130 and 4.7 fs on SG13G2.
       ``una::char`` extracts a finger pair of each finger style for its coupling and series resistance, feedthrough becomes a predicted row, and the sizing also ranks low-coupling fingers and the T-switch (with its clamp step counted in the pedestal).
     - The ``feedthrough`` bench on the extracted ``tgth_switch`` during design, and the sign-off row.
       The sizing in use is still the 50/100 um starting point, which misses this row.
       ``signoff extract signoff/tgth_sky130.toml tgth_switch`` puts 29.9 fF of wiring capacitance between ``in`` and ``out`` of the drawn cell.
       ``tclsh bin/una fingers KIT`` extracts a finger pair of each style into ``char/TAG/fingers.tsv`` (0.153 to 0.155 fF/um standard and under 0.012 fF/um staggered on SKY130, 0.237 to 0.292 and under 0.0071 fF/um on SG13G2), and ``tests/fingers.test`` holds the standard coupling to a parallel-strip estimate from the kit's Magic sidewall coefficients.
       Open as ``tgth_sky130:spec:feedthrough``.
   * - R8, proof tolerance on a cancelled residual
     - With dummies the pedestal residual is about 1.5 mV and moves about 1 mV for each 1 % of error in the charge split, while the split itself moves 3 % between corners.
       A correct tool would fail a 35 % bound on that residual, so ``charge_sign_swap`` could never be shown.
     - Serious
     - The proof binds where terms do not cancel (each device alone, the plain gate, the dummies alone, and tracked and held THD of the plain gate).
       The committed sizing is held to 10 % on Ron, a factor of 1.5 on droop and an absolute 1 % of the channel charge over 1 pF on pedestal, and a miss stays as a listed miss.
     - ``make proof`` passing on a clean copy and printing ``pedestal sign`` under the swap patch.
       Open as ``unagate:proof:sky130`` and ``unagate:faults:sky130:charge_sign_swap``.
   * - R9, first attempt misses THD
     - The plain 50/100 um gate with its best common dummy ratios (0.59 and 0.58) meets the pedestal at 2.2 mV, but the shape of the residual curve gives −56.0 to −57.9 dBc against −60 dBc.
       While the THD row fails, ``pmos_quarter_thd`` cannot be caught.
     - Serious
     - A schematic scan of the candidate topologies at ``tt``, ``ss_hot`` and ``ff_cold``, with the bench's source and clock, picks the first attempt before the block is laid out.
       The sizing ranks on worst-corner THD built from the 0.1 V pedestal curve, and the fault stays open until the row passes.
     - The scan decks kept under ``tests/cases/``, with their results on this page.
       The sizing in use is still the plain gate, with 0.45 dummies.
       Open as ``unagate:scan:sky130``, ``tgth_sky130:spec:thd`` and ``unagate:faults:sky130:pmos_quarter_thd``.
   * - R10, margins below the proof tolerance
     - Sizing to 522 ohm with a 25 % proof tolerance lets the bench reach 652 ohm.
       Pedestal and droop also rise 11 to 12 % at the low capacitor corner, and the extracted gate-to-strip fringe adds about 0.3 mV of pedestal.
     - Serious
     - Predictions use each corner's capacitor value and the extracted finger terms.
       Every margin is at least the proof's tolerance plus the measured gap to extraction (25 % and 6 dB at first), and the Ron proof is held to 10 %.
     - ``una::predict`` takes each corner's hold capacitance from the kit's MIM corners (``capacitor`` in the kit table) and the finger coupling and series resistance from ``char/TAG/fingers.tsv``, and ``una::size`` applies 25 % and 6 dB.
       ``design/sg13g2/tgth.predict.md`` holds the predictions of the committed SG13G2 sizing, but not yet the schematic and extracted figures beside them.
       Open as ``unagate:size:sky130``, ``unagate:size:sg13g2`` and ``unagate:proof:sky130``.
   * - R11, CI over its budget
     - A ``trnoise`` step under a tenth of the 62 ps time constant stretched the THD deck from 21 s to 4 min 10 s per corner.
       A plain grid of 4×12×12×8×8×4 points at six corners took 19 minutes in Tcl for each kit and topology.
     - Serious
     - The specification benches carry no noise source, and a separate ``ktc`` bench with a 1.7 ns step carries kT/C.
       The dummy ratios are solved by minimax, THD is evaluated only for candidates that pass the cheaper rows, and a timed ``make test`` on two cores is recorded.
     - ``una::predict::minimax`` solves the two dummy ratios as one linear programme over every corner's pedestal grid, and ``una::size`` predicts in full, THD included, at most 24 candidates that pass the cheap rows.
       The CI budget record, with every stage within its line, is open as ``unagate:ci:budget``.

Second review
-------------

A second reading of the plan against the specification raised five more cases.
Each was run on the starting sizing (50/100 um at L 0.17 um, 0.45 dummies, 1 pF, 50 ohm source, 100 ps edges) with the decks in ``tests/cases/sky130/review/``.
They run through the project's one deck runner, from the project root, as ``tclsh bin/una run tests/cases/sky130/review/DECK -corner CORNER``.
A corner outside the specification is given as a list, such as ``-corner "process ss vdd 1.62 temp -40"`` for slow and cold.
The clocks and the body switches in these decks are ideal, and no well or bipolar device is modelled.
``tests/review.test``, which CI runs, holds every figure quoted below to the digits given here, and compares each kind of figure with a second simulation:
the review's Ron deck gives 484.98 ohm at ``ss_hot`` where the ``ron`` bench gives 484.37 ohm on the schematic,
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
     - Not built yet. Crossings will run the bench of every binding row, and the topology scan includes slow and cold. Open as ``unagate:review:crossings_all_benches`` and ``unagate:crossings:sky130``.
   * - 3
     - The plan stopped the input range at 1.7 V (1.0 V on SG13G2) when VDD is 10 % high, so the top 0.18 V (0.12 V) was never tested.
     - ``c3_pedestal.sp -corner ff_cold`` gives a plain-gate pedestal of +50.0 mV at 1.7 V and +65.1 mV at 1.88 V (+11.1 and +13.8 mV with dummies), and ``c3_droop.sp -corner ff_hot`` a droop of +0.055 mV with 1.7 V in and +2.60 mV with 1.88 V in, five times the 0.5 mV limit.
     - Fixed in the ``ron`` bench, which sweeps from 0.1 V to VDD − 0.1 V at every corner, and held by the project's own row ``ron_range`` (the gap between the swept and the specified ends, at most 1 mV). ``una::kit::range`` gives the same ends to every later bench. The droop miss at the top stays open under ``tgth_sky130:spec:droop``.
   * - 4
     - A droop bench that moves the input before both gates are off lets ``out`` follow it, and then measures the small leakage of a switch with almost no voltage across it.
     - ``c4_droop_order.sp -corner ff_hot``, with the input stepping to 1.88 V: moving it 0.3 ns after ``clk`` falls, with the gates opening 0.8 ns after it, leaves ``out`` 1.78 V from its tracked level and reads +0.004 mV of droop. Moving it after the gates are off reads +2.60 mV. At ``ss_hot`` and ``tt`` the same deck reads under 0.03 mV in both orders, so there the order changes no verdict (these two runs are not part of ``tests/review.test``).
     - Not built yet. The droop bench will move the input only after both gates are off, take its 50 ns window after the input settles, and fail when its first reading is more than 20 mV from the tracked level. Open as ``unagate:review:droop_input_after_gates_off``.
   * - 5
     - The plan let a row shown out of reach after three attempts stand at a release, which the requirements forbid.
     - No simulation needed.
     - Already handled. The README states that no release is cut while ``signoff/pending`` holds any row, out of reach or not, and no row of our configuration uses ``out_of_reach``.
