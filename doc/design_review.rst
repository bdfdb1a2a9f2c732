Design review
=============

This page maps each finding of the design review of the architecture to the
test or signoff run that covers it. It also lists six cases from a second
review of the architecture. Use it to see whether a finding is covered in the
current release, and which open item of the pending list keeps it open if it
is not.

This release contains the primitive array, ``matchstack::array``, and the
ratioed mirror, ``matchstack::mirror``, with its ``mirror_unit_width`` fault.
No other part that a finding names has been built.

Runs in this release
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - What it checks
   * - ``make test``
     - ``tests/layout/array_rejects.tcl`` calls ``matchstack::array`` with
       each rejected size just past its limit. ``tests/layout/array_netlist.tcl``
       compares the netlist written for the 7-by-2 array with a hand-written
       expected netlist. ``tests/array_bench.test`` runs the array bench on
       netlists whose current ratio is known. ``tests/cells_listed.test``
       holds the configuration's cell list to the size list. The mirror's
       tests do the same for ``matchstack::mirror``, its chain order and the
       ``mirror`` bench.
   * - ``signoff run signoff/primitives.toml``
     - DRC, LVS, extraction and LEF of every generated array and mirror size,
       the ``array`` bench of the ``series_parallel`` row and the ``mirror``
       bench of the ``division`` row at every locked corner and at 0 and
       70 C, and the ``mirror_unit_width`` fault. Its ``[spice]`` options set
       gmin to 1e-15.
   * - CI log
     - The time of each signoff run.

The array tests cover the ``series_parallel`` row and the size checks of the
array procedure. None of the findings below names them. The pfet 7-by-2 array
misses that row's limit with the kit's models, which the guide to the
primitive library explains, so the stage divides current in nfet arrays.

Findings of the design review
-----------------------------

When the run for a finding is built and its open items leave the pending
list, mark the finding as covered in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 22 18 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - serious
     - ngspice 45 does not apply the tc1 of about -2.5e-3/K on the kit's
       res_xhigh_po card. A 0.35 by 100 um string reads 737.4 kOhm at 0, 27
       and 70 C. With the real coefficient, the passives and the temperature
       drift of the pair's gm spread f_lp by a factor of 2.1 to 2.2 between
       ss_hh at 0 C and ff_ll at 70 C, against a window of a factor of 2. In
       simulation the spread is only 1.85 to 1.92.
     - The bias gets a CTAT share, which the sizing code weights so that Gm
       stays flat from 0 to 70 C. f_lp is centred at 7.07 Hz and f_hp at
       0.5 Hz. ``make tc-study`` puts an instance tc on stand-in bias
       strings. The fallback is a switched-capacitor bias.
     - A test of the kit string against a plain resistor with the card's tc
       at 0 and 70 C, ``make tc-study``, and the f_lp row at every corner.
     - Not built yet. Open under ``matchstack:primitive:resistor``,
       ``matchstack:study:resistor_tc`` and ``preamp:spec:f_lp``.
   * - DR2
     - serious
     - At ff_ll and 1.8 V, a 2 % mismatch of the starving currents moves the
       DC level of ``xout`` to 0.66 or 0.88 V. An inverter trips at 0.55 to
       0.82 V, so a 0.3 Vpp swing never toggles it. A minimum inverter held
       at its trip point draws 15 uA.
     - A current-starved differential comparator, built from the pair
       primitive, compares ``xin`` with ``xout`` and drives current-limited
       inverters. All of them are in the oscillator's current budget.
     - The duty and idd rows of the oscillator at every corner, and a Monte
       Carlo run of the start-up bench.
     - Not built yet. Open under ``xosc:spec:duty``, ``xosc:spec:idd`` and
       ``matchstack:stage:xosc``.
   * - DR3
     - serious
     - A current-starved inverter has no net gm without bypass capacitors
       (Re Z is +4.6 kOhm at 80 nA), and with them it needs 20 to 100 pF on
       each starved node. With the resistor's real coefficient the current
       grows by 49 %, not 35 %, from 27 C to ff_ll at 70 C and 1.8 V. The
       margin row at ss_hh, 0 C and 1.5 V and the idd row at ff_ll, 70 C and
       1.8 V cannot both hold.
     - The gain stage is one nfet under a pfet current source. Each load is
       about 12 pF, for a crystal cut for a 6 pF load. The current table at
       ff_ll, 70 C and 1.8 V closes at 225 nA.
     - The margin and idd rows of the oscillator.
     - Not built yet. Open under ``xosc:spec:margin``, ``xosc:spec:idd`` and
       ``matchstack:stage:xosc``.
   * - DR4
     - serious
     - The draft corners and benches needed 270 to 280 ngspice runs at about
       6 s of model loading each, 105 to 170 CPU minutes in all, which does
       not fit CI on two cores. An analog pulse clock through adc_bridge
       forced 75,721 time points per 100 ms.
     - Three locked corners per configuration with the crossings outside CI,
       one ``bandpass`` bench for all small-signal rows, a ``d_osc``
       stand-in clock, a short form of the start-up bench, layout faults on
       primitive cells, two configurations at a time, and CI timed on two
       cores.
     - The time of each signoff run in the CI log, and a recorded timing on
       two cores.
     - Partly covered. The CI log prints the time of each signoff run. The
       timing on two cores is open under ``matchstack:study:ci_two_cores``.
   * - DR5
     - serious
     - If ``in`` is near 0 V or near vdd when ``en`` rises, Gm3 must slew it
       to ``vref``. Phase margin limits the fast-mode factor K to about
       f_lp/f_hp, or 13, which slews 600 pF at only 0.5 V/s, so this takes
       0.7 to 2.9 s. The draft bench's -5 and +5 mV cases were the same run,
       because the DC sits on the sensor capacitor before ``en`` rises.
     - A hold switch keeps ``in`` at ``vref`` while ``en`` is low. K stays at
       or below f_lp/f_hp at the high-capacitance corner. The bench steps the
       sensor source by -5 or +5 mV as ``en`` rises and takes the final value
       from an operating point with ``fast`` low. Case 1 of the second review
       below adds to this fix.
     - The settle and settle_time rows at every corner, and a run with no
       sensor connected among the crossing runs.
     - Not built yet. Open under ``preamp:spec:settle``,
       ``preamp:spec:settle_time``, ``matchstack:counter:xspice`` and
       ``matchstack:study:crossings``.
   * - DR6
     - serious
     - At ff and 70 C with ``fast`` low, a minimum-length pfet switch leaks
       317 pA, and nfets 0.6 to 1.8 pA, against 10 to 20 pA in Gm3's output
       branch. The bypass then stays on, and the difference in leakage
       between the modes shifts ``out`` by 16 to 50 mV.
     - The off-state channel current of every switch enters equation (2) of
       *A Fully Integrated 0.5-7 Hz CMOS Bandpass Amplifier*. The switches
       are pfets with L of at least 0.5 um. The sizing code holds the shift
       between the modes to 3 mV at 70 C.
     - A test of the sizing code's leakage sum, the f_hp row at ff_ll and
       70 C, and the settle row.
     - Partly covered. The signoff run of the primitives already sets gmin to
       1e-15, as the architecture, section Sizing, requires so that the
       default gmin does not hide junction leakage. The rest is open under
       ``matchstack:study:leakage``, ``matchstack:study:sizing``,
       ``preamp:spec:f_hp`` and ``preamp:spec:settle``.
   * - DR7
     - moderate
     - If the oscillator is enabled together with the stage, its start-up of
       about 0.3 s at the margin row's floor adds to settle_time. The
       stand-in clock leaves it out.
     - The oscillator runs before the stage's ``en`` rises. ``make
       bench-full`` enables the oscillator first and the stage after the
       oscillator has started.
     - ``make bench-full``.
     - Not built yet. Open under ``matchstack:study:bench_full``.
   * - DR8
     - moderate
     - Planted on a unit of the 28-unit side, the ``mirror_unit_width`` fault
       changes the compared width by only 0.04 % per 5 nm step, because
       netgen merges parallel devices. LVS still matches.
     - The fault widens one unit of a series chain of the primitive 1:8
       mirror by the fewest grid steps that move its compared width past
       1 %.
     - The ``mirror_unit_width`` entry of ``signoff/primitives.toml``.
     - Covered. The patch widens the first unit of an output chain of
       ``mirror_nfet_28x1_7x2_w2_l1`` from W 2 to 2.025 um, five grid steps
       and 1.25 %, and LVS fails on that cell. Four steps read 1.00 % and
       still match. With the fault planted, the division bench at tt reads
       within 0.1 % of the clean figures, so the division row still passes.
       The widened diffusion also breaks Magic's poly.4 rule, because the
       series gap is at its minimum.
   * - DR9
     - moderate
     - At 5 to 10 nA per branch, base recombination (ne = 1.64) makes
       dVBE/(UT ln 8) 1.031 at 10 nA at ss_hh, and 1.046 to 1.050 for the
       W0p68 device.
     - Only W3p40 devices are used. The PTAT core runs at 20 nA or more per
       branch, and the dvbe bench runs at that current.
     - The dvbe row of the primitives.
     - Not built yet. Open under ``matchstack:primitive:pnp`` and
       ``primitives:spec:dvbe``.
   * - DR10
     - moderate
     - A diode-connected nfet at 10 nA is about 4 MOhm, so a 20 pF filter on
       ``vref`` puts its pole at 2 kHz and does nothing in band. There a
       10 by 10 um device alone gives 3.3 uVrms at tt.
     - The ``vref`` devices and the mirror that feeds them are sized by gate
       area, at least 400 um2 each. ``vref`` enters the sizing code's noise
       sum and its ``.noise`` comparison.
     - The sizing comparison table and the noise row.
     - Not built yet. Open under ``matchstack:study:noise`` and
       ``preamp:spec:noise``.

Second review
-------------

A second review of the architecture found six more cases. It read the
architecture and the specification and simulated nothing. All six concern
parts that are not built yet. The pending list cannot take new keys, so the
reason of an existing open item carries the rule for each case. The last
column gives that item and its rule.

The arithmetic of each case was recomputed by hand and in short scratch
scripts. For case 2, ngspice operating points of one diode-connected
``sky130_fd_pr__nfet_01v8`` fed by 95 to 130 nA were also run, at tt and
27 C and at ss and 0 C, with gmin at 1e-15. Those scratch decks are not kept
in the repository. The stage, the oscillator and the counter were not
simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 24 18 24 8 22

   * - Case
     - Failing case
     - How it was checked
     - Numbers
     - Status
     - Open item and rule
   * - 1
     - The bias that makes ``vref`` is off while ``en`` is low, and the hold
       switch is closed only then, so it ties ``in`` to a dead node near
       0 V. When ``en`` rises the switch opens at once and ``vref`` climbs
       to at least 0.35 V. Only Gm3 moves ``in``, at 5 pA times K = 13 into
       Ct = 600 pF, about 0.11 V/s, so ``in`` needs about 3 s. The count
       must end within 1 s with the output within 10 mV.
     - The Bias, Hold switch and port tables of the architecture, section
       First stage, were read. The slew was recomputed in Python.
     - Held. 65 pA into 600 pF is 0.108 V/s, so 0.35 V takes 3.2 s. Even at
       the 0.5 V/s of DR5 it takes 0.7 s. The level of the powered-down
       ``vref`` node was not simulated.
     - Not built yet
     - ``matchstack:counter:xspice`` and ``matchstack:stage:preamp``. The
       counter keeps the hold switch closed after ``en`` rises until
       ``vref`` has settled, through a hold control that the stage has as a
       port before layout.
   * - 2
     - 3.1 uS at 120 nA gives a margin of 5 only at tt with 12 pF loads, and
       the 165 nA of the budget is the same design at ff_ll. At ss_hh the
       resistor is 15 % high, so the PTAT-biased gm falls to 2.7 uS. The
       MIM is 12 % high, and the required gm follows (C + 2C0)^2, so it
       rises by about 21 %. The margin is then about 3.6. Restoring it needs
       about 167 nA at tt, 230 nA at ff_ll and 290 nA in all with 60 nA for
       bias and squarer, against 250 nA.
     - ngspice operating points of one nfet at tt and ss. The margin was
       recomputed by nodal analysis of the Pierce network in Python, with
       C0 = 1.1 pF and the 70 kOhm ESR.
     - Held. One nfet gives 3.1 uS at 120 nA at tt only near W/L = 40/1. At
       ss and 0 C, with the PTAT current scaled to 95 nA, it gives 2.70 uS.
       A margin of 5 at 12 pF needs 3.02 uS, and 21.3 % more at 13.44 pF.
       The margin at ss_hh is 3.7. Restoring it needs 162 nA at tt and
       283 nA in all. With 10 pF loads the margin at ss_hh is 5.0 at
       120 nA, and the frequency moves by 40 ppm. The 165 nA at ff_ll, the
       60 nA of bias and squarer and the corner spreads of R and C were
       taken from the architecture. Scaling 120 nA by T/R alone gives 161 nA
       at ff_ll.
     - Not built yet
     - ``matchstack:stage:xosc``. The gain stage is sized for the margin row
       at ss_hh, and the current budget is recomputed at ff_ll before
       layout.
   * - 3
     - The 20 ms start-up run begins at the settled motional current set by
       ``.ic``, but nothing finds or checks that value in each corner. The
       envelope time constant 2L/R is 2 x 6743.5 H / 70 kOhm, or 193 ms, so
       20 ms barely moves the amplitude. A stage that settles at 1.3 Vpp,
       started at 0.8 Vpp, reads about 0.85 Vpp and passes the 1.2 Vpp
       limit.
     - Recomputed in Python, with the stage taken as current-limited so that
       its negative resistance falls as 1/amplitude. The envelope then
       relaxes with 2L/R exactly.
     - Held. 2L/R is 192.7 ms, and 1.3 - 0.5 exp(-20/192.7) is 0.849 Vpp.
       A drift below 0.2 % over 20 ms needs ``.ic`` within about 2 % of the
       settled amplitude. No transient was simulated.
     - Not built yet
     - ``xosc:spec:amplitude`` and ``xosc:spec:drive``. In each corner the
       bench corrects ``.ic`` until the envelope drifts by less than 0.2 %
       over the 20 ms run, and fails if it does not converge.
   * - 4
     - ``make tc-study`` re-runs only the stage's small-signal bench, but
       the oscillator's PTAT bias uses the same resistor with no CTAT share.
       Against 27 C the resistor is 11 % lower at 70 C and 7 % higher at
       0 C. An oscillator that signs off at 240 nA at 70 C draws about
       269 nA, and a margin of 5.1 at 0 C becomes about 4.8.
     - The kit card's tc1 and tc2 (tc1 = -1.47e-3 - 5e-7 times the sheet
       parameter, tc2 = 2.7e-6, tnom 25 C) were evaluated in Python at low,
       nominal and high sheet resistance. The scaling of gm with 1/R was
       checked in the ngspice runs of case 2.
     - Held. R(70 C)/R(27 C) is 0.905 to 0.892 and R(0 C)/R(27 C) is 1.065
       to 1.073, so 240 nA becomes 265 to 269 nA and 5.1 becomes 4.79 to
       4.75. This assumes that every branch of the oscillator follows 1/R.
       ngspice gives a gm ratio of 2.70/3.10 = 0.870 between ss_hh and tt,
       equal to 1/1.15.
     - Not built yet
     - ``matchstack:study:resistor_tc``. ``make tc-study`` also re-runs the
       oscillator's margin, current and start-up benches, and the item stays
       open until their limits hold.
   * - 5
     - The f_lp window is a factor of 2 and the passives use 1.72, which
       leaves 1.16 for temperature. One CTAT weight serves both the flat
       resistor of signoff and the real one, whose 17 % drop moves Gm by a
       further 1.20. The
       best equal split is 1.095 each way, the spread is 1.88, and 3 % is
       left at each limit before transistor corners and extraction. The
       5 % threshold for the switched-capacitor bias is judged after layout,
       and that bias needs a clock that the stage has no port for.
     - Recomputed in Python. The architecture, sections First stage and
       Order of work, was read for the ports and for the order of the
       crossing runs (step 7) and the stage layout (step 4).
     - Held. 1.288/0.748 is 1.722, 2/1.722 is 1.161 and 1/0.83 is 1.205. The
       split is 1.098, the spread 1.89, and 2.9 % is left at each limit. The
       card's own tc gives a drop of 15.9 to 16.8 % from 0 to 70 C. The
       share of transistor corners and extraction was not estimated.
     - Not built yet
     - ``matchstack:study:sizing`` and ``matchstack:stage:preamp``. The
       sizing step chooses the bias from crossing and temperature runs on
       the schematic, and a switched-capacitor bias adds a clock port to
       the stage before layout.
   * - 6
     - The ``op`` bench is a DC operating point, where the feedback resistor
       holds ``xin`` and ``xout`` equal and nothing switches. It leaves out
       the charge that the squarer and ``clk`` take each cycle, and no
       ``clk`` load is stated. 300 fF switched at 1.8 V and 32.768 kHz adds
       about 18 nA, so 240 nA at ff_ll becomes about 258 nA.
     - Recomputed in Python. The port table of the architecture, section
       Crystal oscillator, was read and states no ``clk`` load.
     - Held. 300 fF x 1.8 V x 32.768 kHz is 17.7 nA, and 240 nA becomes
       257.7 nA. The 300 fF is the case's own figure. The squarer's internal
       switching charge was not computed.
     - Not built yet
     - ``xosc:spec:idd``. The ``op`` bench averages the supply current over
       whole cycles of a short transient from the settled oscillation, with
       ``clk`` loaded by a stated capacitance.
