Characterisation
================

The switch devices of both kits are characterised over the whole grid of L and finger width at the six corners of the specification (``make char KIT=sky130`` and ``make char KIT=ihp-sg13g2``, which run ``tclsh bin/una char KIT`` and ``tclsh bin/una fingers KIT``).
The tables and fits are committed under ``char/``, and the Characterisation section of the README describes their columns.
Every figure on this page was read from those committed files.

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
