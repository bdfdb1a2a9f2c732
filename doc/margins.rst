Margins and stretch rows of the first stage
===========================================

This page gives the least margin of each binding row of the first stage before and after the
changes that brought its noise, supply rejection and current toward the published 0.8 um
preamplifier, and the state of each stretch row. It is written by hand from the runs that it names.
The schematic before the changes is the one of commit 0e2d702, whose sizes did not change up to
commit 93acff5. The schematic after them is the one of commit 68b0eee.

What changed
------------

The changes are these, in the order in which they were made.

* Gm1's inverting input takes ``vref`` through a filter: two pfet units of W 0.42 L 16 um in series,
  with their gates on ``vss`` and their well on ``vref``, onto 40 MIM units of 30 by 30 um. A
  low-threshold pfet of W 2 L 1 um shorts the chain while ``hold`` is high, through a new inverter
  on ``hold``. The pole lies at 2.1 mHz at tt, 27 C, by the sizing model.
* Gm1's pair sits in a well on its tail, and each side of Gm2's and Gm3's pairs in a well on its own
  source. A pair well on ``vdd`` coupled the supply into the filtered node through the gates and
  moved each source with the body.
* Each sink of the summing diode has a cascode, whose gate sits one PTAT unit up a chain of six
  nfet units of W 0.42 L 16 um. Gm2's first chain has a cascode of W 10 L 1 um on the same gate,
  because its drain hung from ``vdd`` through the pfet diode. Gm1's nfet mirrors are chains of 16
  units, for the same reason.
* Each tail takes two units of its own pfet diode, and the CTAT generator is one unit that carries
  a quarter of the PTAT branch through a string four times as long.
* The sizing model counts the bias core's noise on ``vref`` and the filter's own noise, and sizes
  Gm1 for a noise budget of 6.5 uV, which gives 4 units a side against 2 at the budget of 8 uV.
* Gm3's fast ratio K stops at 5. The first sizing with the filter chose K = 6 with 78 units of each
  diode, and ``make mc-corners`` on that schematic read the mode shift's sigma as 2.6 to 4.0 mV,
  against 1.9 to 3.1 mV on the schematic before, with 39 of 40 samples inside 10 mV at 10 points.

Binding rows
------------

Each margin is the distance of the worst figure to the nearer limit. The signoff figures span the 12
locked points of ``signoff run signoff/preamp.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - Least margin before
     - After
     - Least margin after
   * - gain
     - 30 to 38 dB
     - 33.27 to 34.75 dB
     - 3.25 dB
     - 33.37 to 34.65 dB
     - 3.35 dB
   * - f_lp
     - 5 to 10 Hz
     - 5.27 to 9.46 Hz
     - 5.4 %
     - 5.332 to 9.344 Hz
     - 6.56 %
   * - f_hp
     - 0.25 to 1 Hz
     - 0.334 to 0.736 Hz
     - 26.4 %
     - 0.3395 to 0.7256 Hz
     - 27.4 %
   * - noise
     - at most 15 uV
     - 9.67 to 11.70 uV
     - 22.0 %
     - 4.34 to 4.60 uV
     - 69.3 %
   * - idd
     - at most 250 nA
     - 126 to 186 nA
     - 25.6 %
     - 109.7 to 156.2 nA
     - 37.5 %
   * - mc_yield
     - at least 90 %
     - 40 of 40
     - 10 %
     - 40 of 40
     - 10 %

The figures before come from the signoff run recorded with commit 93acff5, and those after from
``signoff run signoff/preamp.toml`` on the schematic of 68b0eee.

The settle rows have no bench in signoff yet, and ``make modes`` stands in for them. On the
schematic of 0e2d702 its transients ended the count with ``out`` 1.45 to 2.67 mV from its final
value in about 400 s each. On the filtered stage of 68b0eee its DC checks of both modes pass at
every point, but its six transients at tt stopped at their limit of 1800 s without reaching the end
of the count, so the settle, settle_time and settle_offset figures, and ``vref_f`` when ``hold``
falls, are not measured on it. Scratch runs of the first 4 ms of the tt deck, from ``en`` low and
on a loaded machine, took 154 s on the schematic of 93acff5 and more than 543 s on the filtered
stage, where they were stopped. With Gm1's pair's well back on ``vdd`` the run took 239 s, with the
CTAT generator back at four units 378 s, and without the reference filter it was still running
when stopped at 543 s. The sizing keeps the count at 25600 cycles, 781.25 ms, as before.

Studies outside CI
------------------

.. list-table::
   :header-rows: 1

   * - Study
     - Before, on the schematic of 0e2d702
     - After, on the schematic of 68b0eee
   * - ``make mc-corners``, windows
     - 40 of 40 samples inside the three windows at all 12 points
     - 40 of 40 samples inside the three windows at all 12 points
   * - ``make mc-corners``, mode shift inside 10 mV
     - 40 of 40 samples at 11 points, 39 at ss_hh, 0 C, 1.8 V, where sample 36 reads -10.15 mV;
       sigma 1.9 to 3.1 mV about a mean of -1.6 to -2.8 mV
     - 40 of 40 samples at 10 points, 39 at ss_hh, 0 C at both supplies, where sample 37 reads
       -10.41 and -10.75 mV; sigma 2.0 to 3.2 mV about a mean of -2.2 to -3.4 mV. The point at
       ss_hh, 0 C, 1.5 V lost one sample.
   * - ``make crossings``, least f_lp margin
     - 5.38 % with flat strings, -2.12 % with the card's coefficient
     - 6.56 % with flat strings, -1.10 % with the card's coefficient, at ff_ll, 70 C, 1.8 V,
       where f_lp reads 10.11 Hz
   * - ``make crossings``, worst noise
     - 14.88 uV at sf, 70 C, 1.5 V, 0.8 % under the noise row
     - 4.80 uV at sf, 0 C, 1.8 V, 68 % under the noise row
   * - ``make crossings``, f_lp from 1.5 to 1.8 V
     - +1.7 to +3.3 %
     - -0.24 to +0.57 %, under 0.5 % at every corner but ff_hh, 70 C, where it reads +0.57 %
   * - ``make crossings``, loop with no sensor
     - stable, 25 degrees of phase margin in fast mode
     - stable, 24.7 degrees of phase margin in fast mode at ff_ll, 70 C, 1.8 V
   * - ``make noise-check``, ngspice over the model
     - 1.54 and 1.74, the bias core left out of the model
     - 0.840 and 0.828 at tt, 27 C and ff_ll, 70 C, every group in the model

The mode shift at ss_hh, 0 C, 1.5 V is the only figure that lost margin. Its mean moved by about
-0.6 mV at every point. Gm3's linearization factor rose from 6.4 to 6.81 when the pairs' wells moved
to their sources, and no run has separated that from the other changes.

Stretch rows
------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - After
     - State
   * - psrr
     - at least 60 dB
     - 43.98 dB at the worst point
     - 62.43 to 65.11 dB
     - Met on the schematic.
   * - noise_low
     - at most 6 uV
     - 9.67 to 11.70 uV
     - 4.34 to 4.60 uV
     - Met on the schematic, with the limit of the filter's noise below.
   * - idd_low
     - at most 120 nA
     - 126 to 186 nA
     - 109.7 to 156.2 nA, 8 of 12 points above 120 nA, the worst at ff_ll, 70 C, 1.8 V
     - Missed after three attempts, below.
   * - thd, area, settle_fast
     - 1 %, 400000 um2, 250 ms
     - not measured
     - not measured
     - The THD bench, the layout and the settle bench are not built yet.

ngspice gives the filter chain far less noise than it has. BSIM4 takes a channel's thermal noise
from its inversion charge, and in weak inversion at zero drain voltage that falls below Nyquist's
4kT g: for one unit at tt, 27 C the test ``filter_unit_noise_against_nyquist`` of
``tests/sizing_filter_test.py`` reads 0.042 times the rms noise that 4kT g gives on 1 pF. The
sizing model counts the full 4kT g, 0.414 uV at tt, 27 C and 1.05 uV at ff_ll, 70 C, where ``make
noise-check`` reads 0.0185 and 0.102 uV. Added as power to the worst signoff figure, the model's
largest filter noise of 1.12 uV gives 4.73 uV, still under the stretch row.

Attempts on the supply current
------------------------------

Attempts 2 and 3 were sized with ``make sizing`` on top of attempt 1, with one constant changed,
before the filter's chain moved to gates on ``vss``. The chain then sat behind a replica of 25 pA,
which changes neither the current nor the count by more than that. The current is the sizing
model's at ff_ll, 70 C, flat, the point of the largest signoff figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Model current
     - Outcome
   * - 1
     - Tails on two units of their diode and the CTAT branch at a quarter of the PTAT branch
     - 147.9 nA in the final sizing, against 166.6 nA before
     - Kept. The signoff run reads 156.2 nA at ff_ll, 70 C, 1.8 V, against 186 nA before.
   * - 2
     - vref at 7 nA instead of 10 nA
     - 142.8 nA
     - Not kept. The hold part grows to 6144 cycles and the count ends at 812.5 ms, which takes
       margin from the settle_time row. At 5 nA no Gm3 candidate keeps the count's margin.
   * - 3
     - Tails on four units of their diode
     - 144.5 nA
     - Not kept. The count ends at 812.5 ms and three sigma of the mode shift reads 6.81 mV,
       0.19 mV under its budget.

The two branches of the PTAT core carry the plan's floor of 20 nA each, 41.8 nA at tt, 27 C, and
vref, Gm1 and Gm2 are held by the hold part of the count, the noise and the corner windows. At
ff_ll, 70 C and 1.8 V the stage draws about 1.2 times its current at tt, 27 C and 1.5 V, and the
operating point's bias branch there reads 80.0 nA against the model's 72.0 nA, because the
start-up chain's current rises with the supply. 120 nA at that point would need about 100 nA at
tt, 27 C, against the 127.3 nA of the operating point.
