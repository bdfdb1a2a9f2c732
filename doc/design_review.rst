Design review
=============

This page maps each finding of the five design reviews of the architecture,
DR1 to DR30, to the test or signoff run that covers it. Use it to see whether
a finding is covered in the current release, and which open item of the
pending list keeps it open if it is not. The locked pending list takes no new
keys, so where a finding has no open item of its own, its rule stands in the
reason of an existing one. The points of ``make mc-corners`` under the yield
target stand under ``matchstack:study:crossings``, because that yield
replaces the crossing study's rule of 5 %.

The library already held the primitive array, the ratioed mirror, the
closed tap ring and the common-centroid pair, with the ring and dummy check
and the pair's offset bench. This release completes the primitives with the
common-centroid MIM capacitor array, ``matchstack::capmim``, the
res_xhigh_po resistor string, ``matchstack::resistor``, and the 1:8 pnp
array, ``matchstack::pnp``, each with its bench. It covers DR9 and the test
that DR1 asks for. The rest of DR1 stays open until the stage is built.
The sizing code of the first stage, ``make sizing``, adds the leakage sum,
the noise sum, the bias weighting and the counter's length that DR1, DR6,
DR10, DR11, DR15 and DR19 ask of it.

This release adds the first stage's schematic, built only from the
primitives, and ``signoff/preamp.toml``, which judges it with the
``bandpass`` bench at every locked point and over 40 Monte Carlo samples,
together with the faults ``gm3_series_cut`` and ``gm1_pair_shrunk``. The
crossing study, the noise comparison and the check of the modes run on the
schematic outside CI. The stage has no layout yet, so its rows stay open
until the layout and its extracted netlist meet them.

This release adds the measurements by which the stage's margin is judged
before layout. ``make mc-corners`` runs 40 mismatch samples at each of the 12
locked points and counts the windows and the shift between the modes. The
bandpass bench refuses a false operating point before its figures count. The
crossing study reports the least f_lp margin and records that the resistor
bias stays, so the ports stay ``vdd vss in out en hold fast``.

This release mends the stage's schematic for yield. Gm3's fast switch now
takes all but a K-th of the units out of each diode, so that the chains and
the pfet mirror stay the same in both modes, and Gm2 is linearized over the
offset of the DC loop. The sizing estimates the mode shift, Gm2's reach and
the spread of f_lp from the kit's matching constants, and ``make
mc-corners`` holds every locked point to the yield target.

This release brings the stage's noise, supply rejection and current
toward the published preamplifier. Gm1's inverting input takes ``vref``
through a filter with a bypass that ``hold`` closes, the sinks and Gm2's
first chain are cascoded, the pairs sit in wells on their sources, and the
tails and the CTAT generator draw less. The sizing model counts the bias
core and the filter, and ``make noise-check`` gives each branch's supply
current beside the model's. "Margins and stretch rows of the first stage"
gives each binding row before and after.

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
       ``mirror`` bench, and those of the pair, the MIM array, the resistor
       string and the pnp array for theirs. ``tests/resistor_tc.test`` runs
       the kit's string and a plain resistor at 0, 27 and 70 C.
       ``tests/rows_met.test`` runs the bandpass bench's post script on
       operating points written for each band's edges and on the committed
       deck of mismatch sample 33 at ff_ll, 0 C and 1.8 V, with seeds and
       models changed for samples 10 and 1. ``tests/mc_corners.test`` runs the
       Monte Carlo report on values files written for each window's edges.
       ``tests/sizing_divider_mc_test.py`` runs 40 mismatch samples of one
       divider cell alone and holds the sizing's Pelgrom estimate of its
       current ratio within 0.7 to 1.4 times the measured spread, and
       ``tests/sizing_mismatch_test.py`` checks the mode shift, Gm2's
       transconductance against its input difference and the f_lp spread
       against hand calculations.
   * - ``make check-rings``
     - The ring and dummy check reads each built primitive cell and confirms
       that every matched pair and mirror is enclosed by a closed tap ring
       and has a dummy at both ends of each row. The faults ``ring_opened``
       and ``dummy_removed`` remove one side of a ring and one dummy next to
       a matched pair, and the check must fail on each.
   * - ``signoff run signoff/primitives.toml``
     - DRC, LVS, extraction and LEF of every generated cell, the ``array``
       bench of the ``series_parallel`` row and the ``mirror`` bench of the
       ``division`` row at every locked corner and at 0 and 70 C, the
       ``pair`` bench of the ``pair_offset`` stretch row over 40 Monte Carlo
       samples, the ``capmim`` bench of the ``cap_ratio`` row at every
       corner, the ``resistor`` bench of the ``res_value`` row at tt, the
       ``pnp`` bench of the ``dvbe`` row at every corner and at 0 and 70 C,
       and the three faults. Its ``[spice]`` options set gmin to 1e-15.
   * - ``make sizing``
     - Sizes the first stage from the committed ngspice tables of the kit's
       junctions, switches, single devices and passives, holds equation (2)
       and the mode shift at 70 C, estimates the mode shift, Gm2's reach and
       the spread of f_lp from mismatch, sums the noise of every source at every
       locked point, checks Gm1's transconductance and band noise against
       ngspice on a netlist of the library's primitives, and writes
       ``blocks/preamp/params.tcl`` and the sizing report. CI re-runs it and
       fails if the output differs from the committed files. The Python
       tests under ``tests/`` check its reader, its leakage sum, its stage
       model, its bias and its counter against hand calculations and fresh
       ngspice runs.
   * - ``signoff run signoff/preamp.toml``
     - The ``bandpass`` bench on the stage's schematic at tt, ss_hh and ff_ll,
       each at 0 and 70 C and at 1.5 and 1.8 V, for the gain, f_lp, f_hp,
       noise, idd and psrr rows, and 40 fixed-seed Monte Carlo samples at tt
       and 1.5 V for the mc_yield row, whose figure is the bench's
       ``rows_met``. The bench's post script first refuses a false operating
       point, which signoff then voids. The faults ``gm3_series_cut`` and ``gm1_pair_shrunk``
       patch a copy of the schematic writer. Its ``[spice]`` options set
       gmin to 1e-15.
   * - ``make schematic``
     - Writes ``blocks/preamp/preamp.spice`` from the primitives at the
       sizes of ``blocks/preamp/params.tcl``. CI writes it again and fails
       if it differs from the committed file.
   * - ``make sizing-annotate``
     - Runs the bandpass bench on the schematic at every locked point and
       backs the factor of each Gm out of the gain, f_lp and f_hp, for the
       sizing model.
   * - ``make noise-check``
     - The stage's ``.noise`` at tt, 27 C, 1.5 V and at ff_ll, 70 C, 1.8 V,
       grouped by block and compared with the sizing model's noise sum, whose
       total must lie within 25 %, and the supply current of each branch
       from the operating point against the sizing's budget.
   * - ``make crossings``
     - The crossing corners, the locked corners with the card's tc1 and tc2
       on stand-in strings, and the DC loop with no sensor, with the least
       f_lp margin and the bias decision.
   * - ``make modes``
     - The DC test of Gm3's two modes and three transient runs from ``en``
       through ``hold`` and ``fast`` at six points, tt at 27 C, ss_hh at 0 C
       and ff_ll at 70 C, each at 1.5 and 1.8 V, with the DC test also at
       ss, 0 C and 1.5 V. Each transient holds ``vref`` and ``vref_f``
       within 0.1 mV of ``vref``'s final value when ``hold`` falls.
   * - ``make mc-corners``
     - 40 fixed-seed mismatch samples of the bandpass bench through
       ``signoff sim`` at every locked corner, at 0 and 70 C and at 1.5 and
       1.8 V, with the shift of ``out`` between the modes from two operating
       points of each sample.
   * - CI log
     - The time of each signoff run.

The array tests cover the ``series_parallel`` row and the size checks of the
array procedure. None of the findings below names them. The pfet 7-by-2 array
misses that row's limit with the kit's models, which the guide to the
primitive library explains, so the stage divides current in nfet arrays.

Findings
--------

DR1 to DR10 come from the first review, DR11 to DR16 from the second, DR17
to DR20 from the third, DR21 to DR26 from the fourth and DR27 to DR30 from
the fifth. When the run for a finding is built and its open
items leave the pending list, mark the finding as covered in this table. The
checks that were made on the second and third reviews follow the table.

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
     - Partly covered. ``tests/resistor_tc.test`` runs a kit segment of
       0.35 by 100 um and a plain resistor with the card's tc1, tc2 and tnom
       at 0, 27 and 70 C. The kit segment reads 737.381, 737.381 and
       737.371 kOhm, and the plain resistor 784.179, 733.765 and
       659.470 kOhm, as the card's coefficient gives. ngspice applies the
       coefficient to a plain resistor but not to the kit's string. The guide
       to the primitive library states what this means for each bias.
       ``make sizing`` weights the CTAT share, centres the spreads of f_lp
       and f_hp on 7.07 and 0.5 Hz, and prints each spread over the locked
       points once with the flat resistor and once with the card's tc1 and
       tc2, in the sizing report's section Corner frequencies and gain.
       On the schematic, ``make crossings`` replaces every string with a
       plain resistor that follows the card's tc1 and tc2 and runs the
       locked corners at 0 and 70 C and 1.5 and 1.8 V. f_lp then spans
       5.209 to 9.686 Hz, and the least margin is 3.14 % at ff_ll, 70 C and
       1.8 V. ``make tc-study`` and the f_lp row stay open under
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
     - Not built yet. The pair primitive is in this release. The comparator
       is open under ``xosc:spec:duty``, ``xosc:spec:idd`` and
       ``matchstack:stage:xosc``.
   * - DR3
     - serious
     - A current-starved inverter has no net gm without bypass capacitors
       (Re Z is +4.6 kOhm at 80 nA), and with them it needs 20 to 100 pF on
       each starved node. With the resistor's real coefficient the current
       grows by 49 %, not 35 %, from 27 C to ff_ll at 70 C and 1.8 V. The
       margin row at ss_hh, 0 C and 1.5 V and the idd row at ff_ll, 70 C and
       1.8 V cannot both hold.
     - The gain stage is one nfet under a pfet current source. Each load was
       about 12 pF, for a crystal cut for a 6 pF load, and the current table
       closed at 225 nA. DR12 and DR17 replace these loads with about 6 pF
       of MIM and 2 pF of pin capacitance for a crystal cut for 4 pF, and
       DR18 closes the table at 205 nA.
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
     - Partly covered. The CI log prints the time of each signoff run.
       ``.ci/run`` on a clean clone, pinned to two cores, took 1115 s, with
       81 s of signoff for the primitives and 483 s for the stage. The
       oscillator's configuration is not built, so the timing stays open
       under ``matchstack:study:ci_two_cores``.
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
       from an operating point with ``fast`` low. DR11 keeps the switch
       closed after ``en`` rises, and DR20 moves the step to the fall of
       ``hold``.
     - The settle and settle_time rows at every corner, and a run with no
       sensor connected among the crossing runs.
     - Partly covered. With no sensor connected, ``make crossings`` reads
       a phase margin of 52.4 and 51.9 degrees with ``fast`` low and 30.4
       and 29.6 degrees with it high, at tt, 27 C, 1.5 V and at ff_ll, 70 C,
       1.8 V. Asserting ``fast`` raises Gm3 by 3.40 and 3.38 times. The
       transient runs of ``make modes`` start ``in`` at 0 V with ``hold``
       high. The settle rows stay open under ``preamp:spec:settle``,
       ``preamp:spec:settle_time`` and ``matchstack:counter:xspice``.
   * - DR6
     - serious
     - At ff and 70 C with ``fast`` low, a minimum-length pfet switch leaks
       317 pA, and nfets 0.6 to 1.8 pA, against 10 to 20 pA in Gm3's output
       branch. The bypass then stays on, and the difference in leakage
       between the modes shifts ``out`` by 16 to 50 mV.
     - The off-state channel current of every switch enters equation (2) of
       *A Fully Integrated 0.5-7 Hz CMOS Bandpass Amplifier*. The switches
       were pfets with L of at least 0.5 um, and DR19 makes them long nfets
       driven to vdd. The sizing code holds the shift between the modes to
       3 mV at 70 C.
     - A test of the sizing code's leakage sum, the f_hp row at ff_ll and
       70 C, and the settle row.
     - Partly covered. The signoff run of the primitives already sets gmin to
       1e-15, as the architecture, section Sizing, requires so that the
       default gmin does not hide junction leakage. ``make sizing`` sums the
       leakage of Gm3's chains, its open fast switches and the hold switch
       at 70 C from ngspice runs of the kit's junctions and switches at
       gmin 1e-18, holds equation (2) at every locked point, and holds the
       shift between the modes to 3 mV. ``tests/sizing_leakage_test.py``
       splits a junction into area and edge by hand, counts one chain node
       by hand and refuses the criterion and the shift just past their
       limits. ``tests/sizing_spice_test.py`` compares a junction of another
       shape with a fresh ngspice run. On the schematic, signoff reads f_hp
       of 0.545 and 0.560 Hz at ff_ll and 70 C, inside its window of 0.25
       to 1 Hz. The transient runs of ``make modes`` end the count with
       ``out`` 6.24 to 7.26 mV from its final value at 1.5 V and 11.47 to
       14.20 mV at 1.8 V, most of it the shift between the modes, which is
       above the sizing code's 3 mV. The f_hp and settle rows stay open
       under ``preamp:spec:f_hp`` and ``preamp:spec:settle``.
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
     - Covered for the primitive. ``matchstack::pnp`` draws W3p40 devices
       only and refuses the W0p68 device with its reason. The ``dvbe`` bench
       forces 20 nA into each branch, and one ``signoff run
       signoff/primitives.toml`` read +1.84 to +2.51 % over every corner at 0
       and 70 C, against 3 %. The core's current of 20 nA a branch is set
       when the stage is sized, under ``matchstack:stage:preamp``.
   * - DR10
     - moderate
     - A diode-connected nfet at 10 nA is about 4 MOhm, so a 20 pF filter on
       ``vref`` puts its pole at 2 kHz and does nothing in band. There a
       10 by 10 um device alone gives 3.3 uVrms at tt.
     - The ``vref`` devices and the mirror that feeds them are sized by gate
       area, at least 400 um2 each. ``vref`` enters the sizing code's noise
       sum and its ``.noise`` comparison.
     - The sizing comparison table and the noise row.
     - Partly covered. The ``vref`` diode and its feeding pfet are each
       W 20 by L 20 um, 400 um2, and ``make sizing`` adds them to the noise
       sum with Gm1, Gm2 and Gm3 at every locked point. ``make noise-check``
       reads 2.97 and 3.15 uV from the ``vref`` devices at tt and ff_ll,
       against 2.65 and 2.83 uV in the model. The stage reads 10.4 and
       11.5 uV against the model's 6.77 and 6.6 uV, because the bias core,
       which the model leaves out, gives 66 to 73 % of the noise power. The
       noise row, met on the schematic at 9.67 to 11.70 uV against 15 uV,
       stays open under ``preamp:spec:noise`` until the layout exists.
   * - DR11
     - serious
     - The bias that makes ``vref`` is off while ``en`` is low, and the hold
       switch was closed only then, so it tied ``in`` to a dead node near
       0 V. When ``en`` rose the switch opened at once, and only Gm3, at
       65 pA into 600 pF, moved ``in`` up to ``vref``. That takes about 3 s,
       and the count must end within 1 s with the output within 10 mV.
     - The counter drives a ``hold`` port that keeps the switch closed after
       ``en`` rises until ``vref`` has settled, then opens it with most of
       the count left for ``fast``. The switch conducts at ``vref``'s level.
       DR19 makes it a long nfet driven to vdd.
     - The settle and settle_time rows with ``in`` starting at 0 V.
     - Partly covered. ``make sizing`` sizes the hold part of the count from
       ``vref`` charging Ct through the closed switch at the slowest point,
       doubled, and the whole count from the fast-mode error, and writes
       both into ``blocks/preamp/params.tcl``. ``make modes`` stands in for
       the counter with three sources and starts ``in`` at 0 V. When
       ``hold`` falls, ``vref`` is within 0.049 mV of its final value in
       every run at tt, ss_hh and ff_ll at 1.5 and 1.8 V, against 0.1 mV. The
       counter and the rows stay open under ``matchstack:counter:xspice``,
       ``matchstack:stage:preamp``, ``preamp:spec:settle`` and
       ``preamp:spec:settle_time``.
   * - DR12
     - serious
     - With 12 pF loads, 3.1 uS at 120 nA gives a margin of 5 only at tt. At
       ss_hh the resistor is 15 % high and the MIM 12 % high, so the gm
       falls and the required gm rises, and the margin is about 3.7.
       Restoring it takes about 283 nA in all against the 250 nA limit.
     - Loads of about 10 pF, which need about 26 % less gm and pull the
       frequency by about 35 ppm per pF. The gain stage is sized at ss_hh
       and the current budget is recomputed at ff_ll. DR17 replaces these
       loads with about 6 pF of MIM and 2 pF of pin capacitance for a
       crystal cut for 4 pF.
     - The margin and idd rows of the oscillator.
     - Not built yet. Open under ``xosc:spec:margin``, ``xosc:spec:idd`` and
       ``matchstack:stage:xosc``.
   * - DR13
     - serious
     - The 20 ms start-up run begins at a motional current set by ``.ic``,
       but nothing finds or checks that value in each corner. 2L/R is
       193 ms, so 20 ms barely moves the amplitude. A stage that settles at
       1.3 Vpp, started at 0.8 Vpp, reads about 0.85 Vpp.
     - In each corner the bench corrects ``.ic`` until the envelope drifts
       by less than 0.2 % over the run, and fails if it does not converge.
     - The amplitude and drive rows of the oscillator, and a test of the
       bench on a case with a wrong starting amplitude.
     - Not built yet. Open under ``xosc:spec:amplitude`` and
       ``xosc:spec:drive``.
   * - DR14
     - serious
     - ``make tc-study`` re-ran only the stage's small-signal bench, but the
       oscillator's PTAT bias uses the same resistor with no CTAT share. An
       oscillator that signs off at 240 nA at 70 C draws about 269 nA, and a
       margin of 5.1 at 0 C becomes about 4.8.
     - ``make tc-study`` also re-runs the oscillator's margin, current and
       start-up benches, and stays open until their limits hold.
     - ``make tc-study``.
     - Not built yet. Open under ``matchstack:study:resistor_tc``.
   * - DR15
     - serious
     - One CTAT weight serves both the flat resistor of signoff and the real
       one. The f_lp spread then reaches 1.88 to 1, which leaves about 3 % at
       each limit before transistor corners and extraction, and the bias was
       chosen only after layout.
     - The crossing and temperature runs are made on the schematic in step
       3, and the choice between the resistor and the switched-capacitor
       bias is made there, before the ports are fixed. A switched-capacitor
       bias adds a clock port to the stage.
     - The sizing study's table and the crossing runs.
     - Closed by DR24 and DR27. ``make crossings`` runs ss_ll, ff_hh, sf
       and fs and the locked corners with the card's coefficient, each at 0
       and 70 C and 1.5 and 1.8 V, on the schematic. The least f_lp margin is
       3.14 % at ff_ll, 70 C and 1.8 V with the card's coefficient and
       3.65 % with flat strings alone. The rule of 5 % is withdrawn, the
       resistor bias stays, and the margin is judged as yield by ``make
       mc-corners``, which stays open under ``matchstack:study:crossings``.
   * - DR16
     - serious
     - The ``op`` bench was a DC operating point, where nothing switches. It
       leaves out the charge that the squarer and ``clk`` take each cycle,
       and 300 fF of ``clk`` load at 1.8 V adds about 18 nA.
     - The ``op`` bench is a short transient from the settled oscillation,
       averaged over whole cycles, with ``clk`` loaded by 300 fF.
     - The idd row of the oscillator.
     - Not built yet. Open under ``xosc:spec:idd``.
   * - DR17
     - serious
     - Pins and wiring add about 2 pF to each 10 pF MIM load, so each pin
       carries 12 pF, or 13.2 pF at ss_hh, and the crystal sees 6.6 pF.
       gm_crit is then 0.70 uS, and the nfet's 2.5 to 2.8 uS at 97 nA gives
       a margin of only 3.6 to 4.0. A bench without pin capacitance would
       read 5.2.
     - The crystal is cut for 4 pF. Each pin carries about 6 pF of MIM and
       2 pF of stated pin and wiring capacitance, which every bench models.
       A margin of 5 at ss_hh then needs about 1.8 uS.
     - The margin row of the oscillator, with the pin capacitors in the
       bench.
     - Not built yet. Open under ``xosc:spec:margin`` and
       ``matchstack:stage:xosc``.
   * - DR18
     - serious
     - With the resistor's real coefficient, the oscillator's PTAT current
       spreads 2.03 to 1 from ss_hh at 0 C to ff_ll at 70 C. The 12 pF
       design then needs 253 to 314 nA against the 250 nA limit.
     - The 4 pF crystal of DR17 halves the gm needed. The gain stage is
       sized at ss_hh with the real coefficient, and the idd budget at
       ff_ll is made with it, at 205 nA.
     - ``make tc-study`` on the oscillator, and the idd row.
     - Not built yet. Open under ``matchstack:study:resistor_tc`` and
       ``xosc:spec:idd``.
   * - DR19
     - serious
     - In fast mode at ss, 0 C and 1.5 V, the divider chain under ``in`` lies
       between 0 V and ``vref``. A pfet switch across it has under 0.5 V of
       gate drive and passes under 1 pA, against 130 to 260 pA needed. The
       other chain's switch works, so Gm3 is unbalanced by 120 to 240 pA and
       ``out`` ends the count about 0.9 V from ``vref``.
     - The fast and hold switches are long nfets driven to vdd, counted in
       equation (2) and in the 3 mV shift between modes. A DC test confirms
       that Gm3's output current changes by K between the modes.
     - The DC test of the two modes and the settle rows.
     - Partly covered. ``make sizing`` makes both switches W 0.42 um nfets.
       The hold switch is counted in equation (2) and in the shift. The fast
       switch now sits in series with all but a K-th of each of Gm3's diode
       units, at a node of low impedance, and is driven by ``fast``
       inverted, so it adds no leak to the chains. The DC test of ``make
       modes``, also run by ``tests/preamp_modes.test`` at ss, 0 C and
       1.5 V, reads a fast over normal ratio of 4.51 to 4.66 for the two
       chains at that point and at tt, ss_hh and ff_ll at 1.5 and 1.8 V,
       against K = 5 with its band of -20 to +5 %. The rows stay open under
       ``preamp:spec:settle`` and ``preamp:spec:settle_time`` until the
       counter and its settle bench are built.
   * - DR20
     - moderate
     - The settle bench stepped ``vs`` when ``en`` rose, while ``hold`` is
       still closed. The 2.75 pC step is absorbed into ``vref`` within about
       2.4 ms, long before the switch opens, so the -5 and +5 mV runs are
       again one run and fast mode is never exercised.
     - The step is applied when ``hold`` falls. A third run adds Gm1's
       3-sigma offset as a source at its input.
     - The settle and settle_time rows.
     - Partly covered. The transient runs of ``make modes`` step the sensor
       source by -5 and +5 mV when ``hold`` falls, and a third run adds
       Gm1's 3-sigma offset of 0.75 mV as a source at its input, at tt,
       27 C, ss_hh, 0 C and ff_ll, 70 C, each at 1.5 and 1.8 V. On the
       mended schematic all 18 runs end the count of 781.25 ms with ``out``
       1.45 to 2.67 mV from its final value, inside 10 mV. The rows stay
       open under ``preamp:spec:settle``,
       ``preamp:spec:settle_time`` and ``preamp:spec:settle_offset``.
   * - DR21
     - serious
     - Over 40 mismatch samples f_lp had a sigma of 6.4 % at tt, 27 C and
       1.5 V, and only 26 of 40 samples held all three windows at ss_hh,
       70 C and 1.5 V. The DC loop holds ``out`` at ``vref`` plus Gm3's
       offset, with a sigma of about 30 mV, and Gm2 loses transconductance
       away from its centre, so f_lp falls by 5 % when ``out`` moves up by
       30 mV.
     - Every division is sized for matching as well as leakage, Gm2's linear
       range holds its transconductance over the nominal offset plus three
       sigma, and the mismatch spread of f_lp joins the corner spread before
       centring.
     - ``make mc-corners``, 40 samples at every locked point.
     - Covered on the schematic. Gm2 now has m = 4.26 over dividers and a
       load of W 2 um units, and the sizing holds its transconductance
       within 2 % over 120 mV of input, the residual's nominal part and
       three sigma of it. Gm3's chains and pfet mirror are sized for the
       residual, and the sizing estimates a sigma of f_lp of 1.7 to 1.9 %.
       ``make mc-corners`` at 0e2d702 reads 1.2 to 1.4 % at the 12 locked
       points, with 40 of 40 samples inside the three windows at each.
       ``tests/sizing_divider_mc_test.py`` runs 40 samples of one divider
       cell alone and reads 1.08 times the sizing's estimate of its ratio
       spread. The mismatch spread is held to the yield target and not
       folded into the centring. Gm2 at that m follows its own string more
       than its tail, so the card's coefficient now spreads f_lp past the
       window. That stands under ``matchstack:study:crossings`` and
       ``matchstack:study:resistor_tc``.
   * - DR22
     - serious
     - Sample 33 at ff_ll, 0 C and 1.8 V solved at 110 nA instead of
       183 nA, with ``out`` 266 mV above ``vref`` and a node of the
       start-up chain at -1.77 V, and passed the windows. At ss_hh, 0 C and
       1.5 V four of 40 samples sat on false points.
     - The bench checks the loop residual, the supply current and the node
       voltages after its operating point and voids the run on a false
       point.
     - The post script of the bandpass bench in every signoff run and in
       ``make mc-corners``, and ``tests/rows_met.test``.
     - Covered on the schematic. ``tests/rows_met.test`` runs the committed
       deck of sample 33 under signoff's start-up file. With the bench's old
       nodeset on ``in`` and ``out`` it solves at 109.8 nA, 38 % under the
       sizing's 177.3 nA, with ``out`` 266.6 mV from ``vref`` against
       23.6 +- 128.0 mV, the CTAT amplifier's inputs 369 mV apart and a
       node of the start-up chain at -1.77 V, and the script refuses it.
       With the bench's nodeset on every node it reaches the true point and
       passes. The first run of ``make mc-corners``, at 1877b1a with the
       sizing's operating figures not yet committed, found two more false
       points. Sample 33 at ss_hh, 0 C and 1.8 V had a node of the start-up
       chain at -0.91 V, which the rails check refused. Sample 1 at tt, 0 C
       and 1.8 V drew 121.8 nA, 19 % under the sizing's figure and inside
       the current band, with the CTAT amplifier's inputs 405 mV apart, and
       was counted. A power-up transient of that sample settles at 156 nA
       with the amplifier balanced. The script now also holds the inputs of
       each amplifier of the bias core within 50 mV, and the test refuses
       sample 1. In the run of ``make mc-corners`` that wrote its page, the script
       voided those two samples and no other, and the signoff run in CI
       counted all 40 samples of the mc_yield row with none void.
   * - DR23
     - serious
     - Through the mirror that feeds ``vref``, the bias core gives 66 to
       73 % of the noise power, and the sf crossing at 70 C and 1.5 V reads
       14.86 uV against 15 uV.
     - The noise budget counts the bias core behind ``vref``, and ``vref``
       is fed or filtered so that its share falls near zero.
     - The noise row, the noise_low stretch row and ``make noise-check``.
     - Mended on the schematic. Gm1's inverting input takes ``vref``
       through a filter whose pole lies at about 2 mHz, and the sizing
       model counts the bias core and the filter. The signoff run at
       68b0eee reads 4.34 to 4.60 uV, and ``make noise-check`` puts the
       bias group at 0.098 and 0.102 uV at tt, 27 C and ff_ll, 70 C, with
       ngspice's total at 0.840 and 0.828 times the model's. ``make
       crossings`` reads at most 4.80 uV, at sf, 0 C, 1.8 V. BSIM4 gives the
       filter's chain far less noise than 4kT g, which the model counts in
       full. Open under ``matchstack:study:noise`` for that.
   * - DR24
     - moderate
     - The rule of 5 % picked the switched-capacitor bias, which an operating
       point, an AC run and ``.noise`` cannot represent, while no CTAT
       weight of the resistor bias gives more than about 3.5 %.
     - The resistor bias is kept, and the rule of 5 % is replaced by a
       yield target at every locked point (DR27).
     - ``make crossings`` and ``make mc-corners``.
     - Covered. ``make crossings`` reports the least f_lp margin, 5.38 %
       with flat strings over the locked and crossing corners and -2.12 %
       at ff_ll, 70 C and 1.8 V with the card's coefficient, and its page
       records that the resistor bias stays and why. The ports stay
       ``vdd vss in out en hold fast``. The margin with the card's
       coefficient is open under ``matchstack:study:crossings``.
   * - DR25
     - moderate
     - The kit's string is an expression resistor with tc1 and tc2 on its
       card, which ngspice 45 ignores, while a plain resistor on the same
       card reads +6 % at 0 C and -11 % at 70 C.
     - The pending row for it begins with 'tool:', and ``make tc-study`` is
       the smallest own check.
     - ``tests/resistor_tc.test`` and ``make tc-study``.
     - Partly covered. The row ``matchstack:study:resistor_tc`` begins with
       'tool:' and gives the figures. ``tests/resistor_tc.test`` reads the
       kit's string flat at 0, 27 and 70 C beside a plain resistor that
       follows the card, and fails if ngspice starts to apply the
       coefficient to the string. ``make tc-study`` is not built yet.
   * - DR26
     - moderate
     - Supply rejection of 43.7 to 44.6 dB against the stretch row's 60 dB,
       and f_lp moving by 1.7 to 3.3 % from 1.5 to 1.8 V.
     - The bias branches and the output nodes are made insensitive to
       supply before layout.
     - The psrr stretch row and ``make crossings``.
     - Mended on the schematic but for one corner of f_lp. The signoff run
       at 68b0eee reads 62.43 to 65.11 dB. The sinks and Gm2's first chain
       are cascoded, and the pairs sit in wells on their sources. ``make
       crossings`` moves f_lp by -0.24 to +0.57 % from 1.5 to 1.8 V, under
       0.5 % at every corner but ff_hh, 70 C. Open under
       ``matchstack:study:sizing`` for that corner.
   * - DR27
     - serious
     - Corner runs carry no mismatch, and a supply-flat bias still leaves at
       best 4.7 % of f_lp margin after centring, so the rule of 5 % has no
       solution.
     - The rule is withdrawn and the margin judged as yield, at least 36 of
       40 samples inside the three windows at every locked point.
     - ``make mc-corners``.
     - Met on the schematic. ``make mc-corners`` at 68b0eee holds 40 of 40
       samples inside the three windows at all 12 points, with none void,
       as it did at 0e2d702.
   * - DR28
     - serious
     - The count ends at the fast mode's balance point, and with mismatch
       the shift of ``out`` between the modes ran from -50 to +55 mV over 16
       samples, with 3 of 16 inside 10 mV.
     - The sizing holds the three-sigma mode shift from mismatch within the
       settle row, and ``make mc-corners`` takes the shift in every sample
       from two operating points.
     - The sizing report and ``make mc-corners``.
     - Mended on the schematic. The shift came from the part of each chain
       that the fast switch shorted. The fast switch now takes all but a
       K-th of the units out of each of Gm3's diodes, of W 2 L 20 um units,
       so the chains and the pfet mirror stay the same in both modes. The
       sizing holds three sigma of the shift, 5.17 mV at most by its
       estimate, and the leakage shift within the settle row. ``make
       mc-corners`` at 68b0eee reads a sigma of 2.0 to 3.2 mV about a mean
       of -2.2 to -3.4 mV, and 40 of 40 samples inside 10 mV at 10 points
       and 39 at ss_hh, 0 C at both supplies, where sample 37 reads -10.41
       and -10.75 mV. At 0e2d702 it read 40 of 40 at 11 points, so the
       point at ss_hh, 0 C, 1.5 V lost one sample. The estimate reads under
       the samples, which ``tests/sizing_mismatch_test.py`` lists as a miss
       at 70 C. Open under ``matchstack:study:sizing``.
   * - DR29
     - serious
     - A ``vref`` filter with its pole below 0.5 Hz needs about 2.6 s to
       settle within 0.1 mV from a dead ``vref``, against a hold part of
       125 ms.
     - The filter's series element is bypassed while ``hold`` is high, and
       its switch's leakage and charge enter the offset and settle budgets.
     - The noise row, ``make modes`` and the settle rows.
     - Built on the schematic. A low-threshold pfet on ``hold_b`` shorts
       the filter's chain while ``hold`` is high, and the hold switch ties
       ``in`` to the unfiltered ``vref``. The bypass sits in the chain's well
       on ``vref``, so it leaks nothing when open, and the sizing adds the
       filter's capacitor to the charge of the hold part. ``make modes``
       judges ``vref_f`` when ``hold`` falls, but on the filtered stage of
       68b0eee its six transients at tt stopped at their limit of 1800 s,
       so that figure is not measured yet. Open under
       ``matchstack:study:noise`` and the settle rows.
   * - DR30
     - serious
     - A check on the loop residual alone voids true samples, which sit at
       ``vref`` plus -27 to +43 mV, and a voided sample counts as failed.
     - The residual band is the sizing's four-sigma offset, the supply
       current against the sizing's figure separates the false point, and
       the bench steers to the true point before it voids a run.
     - ``tests/rows_met.test``, ``tests/sizing_operating_test.py`` and
       ``make mc-corners``.
     - Covered on the schematic. ``make sizing`` gives the residual's sigma
       as the Pelgrom sum of Gm3's devices, 32 mV at each corner, so the band
       is 128 mV either side of the schematic's nominal residual at the
       point. On the mended schematic the sigma is 27.5 mV and the band
       110 mV. ``tests/sizing_operating_test.py`` holds that sigma within 0.7
       to 1.4 times the 30.57 mV of the 40 samples of ``make mc-corners`` at
       tt, 0 C and 1.5 V, committed as a case. The current band is 25 % of the sizing's current, whose model
       keeps within 10 % of the schematic. The bench starts every node at
       the typical point. ``tests/rows_met.test`` checks each band just
       inside and just past both edges, and passes sample 10 at ff_ll, 0 C
       and 1.8 V, whose residual lies 66 mV from the centre. In ``make mc-corners`` at 0e2d702 the sample farthest from its centre,
       sample 36 at ss_hh, 0 C and 1.8 V, lies 74.4 mV above it, inside the
       band.

Faults of the first stage
-------------------------

Each fault of ``signoff/preamp.toml`` patches a copy of the schematic
writer and must fail its row. The table gives the size at which each row
begins to fail. The neighbouring sizes were run with the bandpass bench of
the signoff run on patched copies of the schematic, at the points named.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Fault
     - Planted size
     - Where the row begins to fail
   * - ``gm3_series_cut``
     - 1 series unit in each of Gm3's output chains, against 3
     - At 2 units, where f_hp reads 1.003 Hz at ff_ll, 0 C, 1.5 V and
       1.035 Hz at ff_ll, 0 C, 1.8 V, just past its window. At the sized
       3 units the signoff run reads at most 0.736 Hz. The signoff fault run
       at 1 unit fails the f_hp row.
   * - ``gm1_pair_shrunk``
     - 2 units of W 2 by L 2 um a side, 16 um2 of gate over both sides,
       against 800 um2
     - Between 25 and 16 um2. With the reference filter in the stage, the
       signoff fault run at 25 um2, 2 units of W 2.5 by L 2.5 um a side,
       read 12.9 to 14.3 uV, inside the limit of 15 uV, so the patch now
       plants 16 um2. The bandpass bench on that copy read 15.5 to
       17.3 uV at tt and ss_hh, 0 and 70 C, at both supplies.

Findings on the schematic
-------------------------

These came out of the runs on the schematic in this release.

* The CTAT loop of the bias core held a limit cycle of about 830 Hz and
  32 mV peak to peak on the CTAT gates at tt, 27 C, 1.5 V, and also at ff,
  0 C, 1.8 V and at sf, 0 C, 1.5 V, after a kick of 1 nA for 10 us into
  the gates. At 70 C it rang down slowly. The transient runs of ``make
  modes`` crawled through it and met their time limit. A 0.81 pF MIM
  capacitor from each amplifier's output to its string's top now
  compensates both loops. With it, the same kicks into either loop died
  away at tt, ss, ff, sf and fs at the temperatures and supplies that were
  run, and the CTAT gates kept under 0.1 % of their kick 3 ms later in
  every run that began at the core's true operating point. These
  kicks ran in scratch decks that are not kept in the repository. A kick
  bench in ``make crossings`` was tried, but too many of its runs crawled
  through the core's start-up and met the study's time limit, so it was
  taken out again.
* With time steps of up to 1 ms, ngspice started the bias core at ss_hh,
  0 C and 1.5 V about 85 ms after ``en`` in some runs and not within the
  count in others, which looked like a weak start-up. With steps of 0.1 ms
  the core starts 8.3 ms after ``en``, carries its full current by 25 ms,
  and ``vref`` settles about 75 ms after ``en``, inside the hold part of
  125 ms. ``make modes`` now holds the step to 0.1 ms until 5 ms after
  ``hold`` falls. The sizing code's hold part leaves the start-up time out,
  and at ss_hh ``vref`` ends it 0.080 mV from its final value, close to
  the 0.1 mV that it is sized for.
* With ``en`` high, an operating point of the stage can land on the bias
  core's zero-current state, or on a state with the CTAT amplifier starved.
  The bandpass bench's ``.nodeset`` and its options found the true point at
  every locked point, and the runs of ``make modes`` start the core from
  ``en`` low.
* With mismatch, the same nodeset still led ngspice to a state with the
  CTAT amplifier stalled, its inputs 405 mV apart, in one of 480 samples of
  ``make mc-corners``, and the final operating point of ``make modes`` at
  ss_hh, 0 C and 1.8 V, started from a nodeset on ``in`` and ``out`` alone,
  landed on it with 58 uA of supply current. ``make modes`` now starts its
  operating points from the bandpass bench's whole nodeset, and the bench
  refuses a point whose core amplifiers are more than 50 mV apart.
* At 1.8 V the shift of ``out`` between the modes is larger than at
  1.5 V. ``make modes`` ends the count 11.47 to 14.20 mV from the final
  value at 1.8 V, against 6.24 to 7.26 mV at 1.5 V, and the mean shift over
  the samples of ``make mc-corners`` is 14.7 to 18.6 mV at 1.8 V and 9.6 to
  10.9 mV at 1.5 V.
* The kit's long nfet chains carry 9 to 17 % more current than their unit
  counts say. The sizing model takes a factor for each Gm from the
  schematic, 0.98 to 1.05 for Gm1, 1.18 to 1.28 for Gm2 and 1.22 to 1.32
  for Gm3. A fresh ``make sizing-annotate`` on the final schematic moves
  the factors by under 0.5 %, yet ``make sizing`` with them would change
  Gm3's parallel count from 126 to 118, so the sizing is sensitive there.
* The degeneration of Gm2 and Gm3 uses the source factor (gm + gmbs)/gm of
  about 1.24 from ngspice. The slope factor n of about 2 had put Gm2 31 %
  off.
* The kit's ss card for the W 0.42 by L 20 um pfet has a negative pclm and
  gives false operating points, so the output units of Gm2 and Gm3 are
  L 16 um.
* The bias core gives 66 to 73 % of the stage's noise power, most of it
  reaching ``vref`` through the CTAT branch. The noise row holds with
  3.3 uV to spare at the locked points, but reads 14.86 uV at sf, 70 C,
  1.5 V among the crossings, and the noise_low stretch row of 6 uV is
  missed.

Checks of the second review
---------------------------

The arithmetic of DR11 to DR16 was recomputed by hand and in short scratch
scripts. For DR12, ngspice operating points of one diode-connected
``sky130_fd_pr__nfet_01v8`` fed by 95 to 130 nA were also run, at tt and
27 C and at ss and 0 C, with gmin at 1e-15. Those scratch decks are not kept
in the repository. The stage, the oscillator and the counter were not
simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - ID
     - How it was checked
     - Numbers found
   * - DR11
     - The Bias, Hold switch and port tables of the architecture, section
       First stage, were read. The slew was recomputed in Python.
     - Held. 65 pA into 600 pF is 0.108 V/s, so 0.35 V takes 3.2 s. Even at
       the 0.5 V/s of DR5 it takes 0.7 s. The level of the powered-down
       ``vref`` node was not simulated.
   * - DR12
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
   * - DR13
     - Recomputed in Python, with the stage taken as current-limited so that
       its negative resistance falls as 1/amplitude. The envelope then
       relaxes with 2L/R exactly.
     - Held. 2L/R is 192.7 ms, and 1.3 - 0.5 exp(-20/192.7) is 0.849 Vpp.
       A drift below 0.2 % over 20 ms needs ``.ic`` within about 2 % of the
       settled amplitude. No transient was simulated.
   * - DR14
     - The kit card's tc1 and tc2 (tc1 = -1.47e-3 - 5e-7 times the sheet
       parameter, tc2 = 2.7e-6, tnom 25 C) were evaluated in Python at low,
       nominal and high sheet resistance. The scaling of gm with 1/R was
       checked in the ngspice runs of DR12.
     - Held. R(70 C)/R(27 C) is 0.905 to 0.892 and R(0 C)/R(27 C) is 1.065
       to 1.073, so 240 nA becomes 265 to 269 nA and 5.1 becomes 4.79 to
       4.75. This assumes that every branch of the oscillator follows 1/R.
       ngspice gives a gm ratio of 2.70/3.10 = 0.870 between ss_hh and tt,
       equal to 1/1.15.
   * - DR15
     - Recomputed in Python. The architecture, sections First stage and
       Order of work, was read for the ports and for the order of the
       crossing runs (step 7) and the stage layout (step 4).
     - Held. 1.288/0.748 is 1.722, 2/1.722 is 1.161 and 1/0.83 is 1.205. The
       split is 1.098, the spread 1.89, and 2.9 % is left at each limit. The
       card's own tc gives a drop of 15.9 to 16.8 % from 0 to 70 C. The
       share of transistor corners and extraction was not estimated.
   * - DR16
     - Recomputed in Python. The port table of the architecture, section
       Crystal oscillator, was read and states no ``clk`` load.
     - Held. 300 fF x 1.8 V x 32.768 kHz is 17.7 nA, and 240 nA becomes
       257.7 nA. The 300 fF is the review's own figure. The squarer's
       internal switching charge was not computed.

Checks of the third review
--------------------------

The third review's statements are taken as the review gives them, except
for the figures in the table below. Those were recomputed in a short Python
script and one ngspice deck of two single devices, which are not kept in the
repository. The oscillator, the stage and the counter were not simulated,
and the rest of the review's arithmetic was not re-run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - ID
     - What was run
     - Numbers found
   * - DR17
     - Python, with gm_crit = 4 ESR (2 pi f)^2 (C0 + CL)^2, C0 = 1.1 pF,
       the 70 kOhm ESR, CL half the capacitance at one pin, and the MIM
       12 % high at ss_hh.
     - Held. 10 pF of MIM and 2 pF of pin give 13.2 pF per pin at ss_hh, a
       6.6 pF load and a gm_crit of 0.704 uS, so 2.5 to 2.8 uS is a margin
       of 3.55 to 3.98. Without the pin capacitance the margin at 2.8 uS is
       5.26. With 6 pF of MIM a pin carries 8.72 pF at ss_hh, and a margin
       of 5 needs 1.77 uS. The nfet's 2.5 to 2.8 uS at 97 nA is the
       review's figure and was not simulated.
   * - DR18
     - Python, with the PTAT current taken as T/R, the sheet resistance 15 %
       high at ss_hh and 15 % low at ff_ll, and the R(0 C) and R(70 C)
       ratios of DR14 for the real coefficient.
     - Held. The spread from ss_hh at 0 C to ff_ll at 70 C is 1.70 with a
       flat resistor and 2.00 to 2.05 with the real coefficient. The rows
       of the oscillator's budget add up to 205 nA, and 122 nA at ff_ll is
       about 60 nA at ss_hh. The 253 to 314 nA of the 12 pF design was not
       recomputed.
   * - DR19
     - ngspice operating points at ss and 0 C with gmin at 1e-15, of a
       W 1 um, L 0.5 um ``sky130_fd_pr__pfet_01v8`` with its gate at 0 V and
       of a ``sky130_fd_pr__nfet_01v8`` of the same size with its gate at
       1.5 V. Each had 0.1 V across it, with its upper terminal at 0.35 or
       0.5 V, and the pfet's body at its source or at 1.5 V. The needed
       current was recomputed in Python.
     - Held. The pfet passes 0.011 to 0.013 pA with its body at 1.5 V. With
       its body at its source it passes 0.041 pA at 0.35 V and 3.9 pA at
       0.5 V, which is above the review's 1 pA but still far below the
       130 to 260 pA that K = 13 times 10 to 20 pA needs. The nfet passes
       14 to 22 uA. The imbalance of Gm3 and the 0.9 V error of ``out`` were
       not recomputed.
   * - DR20
     - Python.
     - Held. 5 mV across 550 pF is 2.75 pC. The 4 MOhm of DR10 with 600 pF
       gives a time constant of 2.4 ms, which matches the review's figure.
       The hold switch's own resistance was left out.
