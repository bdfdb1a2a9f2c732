Primitive library
=================

matchstack draws its matched devices with Magic's paint layers, from Tcl
procedures that run inside Magic in batch mode. No layout cell of the kit is
copied. Each procedure creates one cell, labels its ports on metal 1 and
writes the cell's reference netlist beside the layout. This release holds the
unit array and the ratioed mirror drawn from it. The pairs and blocks of later
releases are drawn from the same rows.

Loading the library
-------------------

Start Magic with the kit's start-up file and load the package:

.. code-block:: tcl

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

   lappend auto_path /path/to/matchstack/lib
   package require matchstack

The rule values that the procedures use are held in one place, the
``rules`` dictionary of ``lib/matchstack/rules.tcl``.

The unit array
--------------

``matchstack::array`` draws P parallel chains of S unit devices in series. The
unit is one ``nfet_01v8`` or ``pfet_01v8`` of width W and length L. A 1-by-1
array is the unit device on its own, with its dummies and taps.

.. code-block:: tcl

   matchstack::array -device nfet_01v8 -parallel 7 -series 2 -w 1 -l 1

This draws the cell ``array_nfet_7x2_w1_l1`` in memory, writes
``build/netlist/array_nfet_7x2_w1_l1.spice`` and returns the cell's name.
Save the layout with Magic's ``save`` command.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Option
     - Meaning
     - Accepted values
   * - ``-device``
     - Unit device, by short or full kit name
     - ``nfet_01v8``, ``pfet_01v8``, or the same with ``sky130_fd_pr__``
   * - ``-parallel``
     - Number of chains in parallel, P
     - Whole number from 1 to 256
   * - ``-series``
     - Number of units in each chain, S
     - Whole number from 1 to 256
   * - ``-w``
     - Unit width in um
     - 0.42 to 1010, on the 0.005 um grid
   * - ``-l``
     - Unit length in um
     - 0.15 to 20.2, on the 0.005 um grid
   * - ``-netlist``
     - Folder for the reference netlist
     - Default ``build/netlist``
   * - ``-name``
     - Cell name
     - Default ``array_<n|p>fet_<P>x<S>_w<W>_l<L>``

In a default name, W and L are written in um without trailing zeros, with
``p`` for the decimal point. A unit of W 0.42 um and L 0.15 um gives
``w0p42_l0p15``.

The largest W and L are the largest that the kit's model cards cover. One grid
step beyond either, ngspice finds no model bin for either device.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Port
     - Index
     - Connection
   * - ``d``
     - 1
     - Drain end of every chain, metal 1 rail below the source rail
   * - ``g``
     - 2
     - Every gate, metal 1 rail above the diffusion
   * - ``s``
     - 3
     - Source end of every chain, metal 1 rail below the diffusion
   * - ``b``
     - 4
     - Body tap and every dummy terminal, metal 1 rail at the bottom

The reference netlist is a ``.subckt`` with the ports in this order. It has
one instance line for each unit, with the kit's device name and no ``m=``.
The nodes inside a chain are named ``c<chain>_<position>``.

Layout
~~~~~~

All chains share one diffusion strip. Contact columns alternate between
source and drain, and the S gates of a chain sit between two columns with no
contact between them. This keeps the junction of each internal node to the
0.25 um of diffusion between two gates, which matters at the picoampere
currents of the series-parallel dividers.

The gates are joined by a poly bus above the strip and brought up to the
``g`` rail. Local interconnect takes each contact column down to its rail.
A tap strip runs the whole length of the cell under the rails, and a pfet
array sits in one n-well that encloses the tap.

Each row has a dummy device at both ends, on its own island of diffusion. Its
gate, source and drain are tied to the body through local interconnect, so
LVS drops it as a shorted device and the reference netlist leaves it out.

Errors
~~~~~~

The procedure checks every parameter before it draws anything. A size that
it cannot draw raises an error that names the parameter, for example::

   matchstack: parameter -w: 0.415 um is below the minimum of 0.42 um

If drawing or writing fails after the checks, the procedure deletes the cell
and any netlist it wrote, so nothing partial is left behind.

The ratioed mirror
------------------

``matchstack::mirror`` draws a current mirror of two unit arrays that share
their gate and their source. The input array is diode-connected and the output
array carries its copy, divided by the ratio of the two arrays. An array of P
parallel chains of S series units carries the current of P/S units, so the
input current divided by the output current is

.. math::

   \frac{I_{in}}{I_{out}} = \frac{P_{in} S_{out}}{S_{in} P_{out}}

The reference case is the 1:8 mirror of a 28-by-1 array against the 7-by-2
array of "A Fully Integrated 0.5-7 Hz CMOS Bandpass Amplifier", section 2.

.. code-block:: tcl

   matchstack::mirror -device nfet_01v8 -input {28 1} -output {7 2} -w 2 -l 1

This draws the cell ``mirror_nfet_28x1_7x2_w2_l1``, writes its netlist to
``build/netlist/`` and returns the cell's name, as the array does.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Option
     - Meaning
     - Accepted values
   * - ``-device``
     - Unit device of both arrays
     - As for the array
   * - ``-input``
     - Parallel and series count of the input array, as a list
     - Two whole numbers from 1 to 256
   * - ``-output``
     - Parallel and series count of the output array, as a list
     - Two whole numbers from 1 to 256
   * - ``-w``, ``-l``
     - Unit width and length in um
     - As for the array
   * - ``-netlist``
     - Folder for the reference netlist
     - Default ``build/netlist``
   * - ``-name``
     - Cell name
     - Default ``mirror_<n|p>fet_<Pin>x<Sin>_<Pout>x<Sout>_w<W>_l<L>``

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Port
     - Index
     - Connection
   * - ``in``
     - 1
     - Every gate and the drain end of every input chain, metal 1 rail above
       the diffusion
   * - ``out``
     - 2
     - Drain end of every output chain, metal 1 rail below the source rail
   * - ``s``
     - 3
     - Source end of every chain of both arrays
   * - ``b``
     - 4
     - Body tap and every dummy terminal, metal 1 rail at the bottom

The reference netlist lists the input chains first. Nodes inside an input
chain are named ``i<chain>_<position>`` and those inside an output chain
``o<chain>_<position>``. The title line gives the ratio, for example
``1:8 mirror of 28x1 input against 7x2 output``.

Layout
~~~~~~

Both arrays share one diffusion strip, one poly gate bus and one row of
dummies, so every unit of the mirror sees the same surroundings. The drain
column of an input chain runs up in local interconnect into the gate contact
strip, which makes the input diode-connected without a second metal layer.
The drain columns of the output chains run down to the ``out`` rail.

Two chains on either side of a drain column belong to the same array, so each
array is placed in pairs of chains. The array with fewer pairs is spread
evenly over the row and mirrored about its centre, which gives ABBA for two
pairs a side. An array with an odd number of chains puts its last chain at a
row end, the input's on the left and the output's on the right. That chain
moves its array's centroid along the row. Computed from the row plan, the gate
centroids of the two arrays lie 3.85 um apart in the 1:8 mirror, 10.2 um apart
in the 1:64 mirror and together in the 1:1 mirror. Under an assumed threshold
gradient of 1 mV/mm along the row, and n UT of about 33 mV in weak inversion,
these offsets move the ratio by 0.012 % and 0.03 %. That is far below the
random mismatch of the units.

``matchstack::mirror_plan`` gives the order of the chains. For the 1:8 mirror,
with A for an input chain and B for an output chain, it is

::

   AAAABBAAAAAAAAAABBAAAAAAAAAABBAAAAB

Errors
~~~~~~

The mirror checks its parameters as the array does, and leaves no cell or
netlist behind when it refuses a size. A side that is not a list of two counts
is refused with an error that names it, for example::

   matchstack: parameter -input: '28' is not a parallel and a series count

Generated sizes
---------------

``cells/primitives.tcl`` lists the sizes that ``make cells`` generates and that
``signoff/primitives.toml`` judges. The mirrors are the 1:8 mirror of 28-by-1
against 7-by-2, a 1:1 mirror of 4-by-1 against 4-by-1 and a 1:64 mirror of
8-by-1 against 1-by-8, each as nfet and pfet with the W 2 um, L 1 um unit. ``cells/build.tcl`` draws each one and
saves its layout to ``build/mag/``, its netlist to ``build/netlist/`` and its
LEF abstract to ``build/lef/``. ``make views`` copies the abstracts to
``views/lef/``, where they are committed and compared with each new build.

Series-parallel equivalence
---------------------------

A 7-by-2 array of one unit should carry the current of 3.5 parallel units,
which is the reference case of "A Fully Integrated 0.5-7 Hz CMOS Bandpass
Amplifier", section 2. The ``array`` bench, ``benches/primitives/array.sp``,
forces 3.5 times a unit current into the diode-connected 7-by-2 array, copies
its gate voltage onto a 1-by-1 unit with the drain tied to the gate, and
prints the unit's shortfall as ``equivalence_err_pct``. It runs on the
extracted cells of the W 2 um, L 1 um unit, once in weak and once in strong
inversion.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bias
     - Current per unit
     - Reason
   * - Weak inversion
     - 150 pA
     - The stage's dividers spread a few nanoamperes over a 28-unit array
   * - Strong inversion, nfet
     - 100 uA
     - An inversion coefficient near 100
   * - Strong inversion, pfet
     - 8 uA
     - An inversion coefficient near 30, so that the gate stays above ground
       at 1.5 V and ss

The table gives the figures of one run of ``signoff run
signoff/primitives.toml`` on this release, in percent. The ``series_parallel``
row judges the nfet columns against its limit of 5 % either way, and the
project's stretch row ``series_parallel_pfet`` prints the pfet columns.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Temperature
     - nfet weak
     - nfet strong
     - pfet weak
     - pfet strong
   * - tt
     - 0 C
     - -1.73
     - -2.53
     - +5.03
     - -8.40
   * - tt
     - 70 C
     - +1.94
     - -2.42
     - +3.14
     - -8.43
   * - ss_hh
     - 0 C
     - -1.88
     - -2.35
     - +5.06
     - -8.36
   * - ss_hh
     - 70 C
     - +1.76
     - -2.22
     - +3.16
     - -8.40
   * - ff_ll
     - 0 C
     - -1.58
     - -2.72
     - +5.00
     - -8.44
   * - ff_ll
     - 70 C
     - +2.13
     - -2.61
     - +3.13
     - -8.45

The pfet misses the limit with every unit that was tried. Scratch scans of W
from 0.42 to 7 um and L from 0.15 to 8 um, on schematic netlists at every
corner, found no pfet unit inside 5 % in both weak and strong inversion.
Longer units help in strong inversion and hurt in weak inversion. The nfet
shows the same trend more mildly, and W 2 um, L 1 um gave it the most margin
at both bias points. The deviation belongs to the kit's device cards rather than to the bench,
which reads +14.29 % and -14.29 % when the 7-by-2 cell is replaced by four or
by three plain units.

For this reason the stage divides current only in nfet arrays. A pfet
array is still drawn and signed off in DRC, LVS and extraction, and can serve
as a 1:1 mirror or a plain device.

Division of the 1:8 mirror
--------------------------

The ``mirror`` bench, ``benches/primitives/mirror.sp``, forces 4.2 nA into the
input of the extracted 1:8 mirror, which is 150 pA in each of its 28 input
units, as in the array bench. A voltage source that copies ``in`` holds
``out`` at the input's drain voltage, and the bench prints the current ratio's
deviation from 8 as ``division_err_pct``, which is
100 (I\ :sub:`in`/I\ :sub:`out`/8 - 1). It does the same for the pfet 1:8
mirror as ``pfet_division_err_pct``.

The table gives the figures of one run of ``signoff run
signoff/primitives.toml`` on this release, in percent. The ``division`` row
judges the nfet column against its limit of 5 % either way. The stretch row
``division_fine`` judges the same column at 1 % and is missed at every corner.
The project's stretch row ``division_pfet`` prints the pfet column.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Temperature
     - nfet
     - pfet
   * - tt
     - 0 C
     - +1.76
     - -4.92
   * - tt
     - 70 C
     - -2.00
     - -3.19
   * - ss_hh
     - 0 C
     - +1.92
     - -4.95
   * - ss_hh
     - 70 C
     - -1.83
     - -3.20
   * - ff_ll
     - 0 C
     - +1.60
     - -4.89
   * - ff_ll
     - 70 C
     - -2.19
     - -3.17

The nfet figure is close to the 7-by-2 array's series-parallel error with its
sign turned over, because here the 7-by-2 array is the copy and not the forced
side. The input's 28 parallel units carry exactly 28 times the current of one. The pfet figure stays
inside 5 % here, but with only 0.05 % to spare at ss_hh and 0 C, so the stage
still divides in nfet mirrors.

A width fault in a series chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``mirror_unit_width`` fault of ``signoff/primitives.toml`` shows that LVS
catches a unit drawn wider than its netlist, where the division row cannot.
The patch ``tests/faults/mirror_unit_width.patch`` widens the first unit of
the first output chain of ``mirror_nfet_28x1_7x2_w2_l1`` in the layout alone,
from W 2 um to 2.025 um. That is five grid steps and 1.25 %. Four steps read
1.00 % and still match in LVS, whose width tolerance is 1 %. The fault sits on
a series chain because netgen merges parallel units before it compares widths,
so one widened unit of the 28-unit side would change the compared width by
only 0.04 %.

The series gap of 0.25 um leaves no room for the wider unit's diffusion, so
the fault also breaks Magic's poly.4 rule next to the neighbouring gates. The
fault entry judges LVS alone.

With the fault planted, ``signoff sim signoff/primitives.toml mirror --corner
tt`` on the extracted netlists reads +1.65 % at 0 C and -2.10 % at 70 C. Each
is within 0.1 % of the clean figure, so the division row still passes.

Checks and tests
----------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Test
     - What it checks
   * - ``tests/layout/array_rejects.tcl``
     - Each rejected size just past its limit, garbled and missing values,
       sizes on each limit, and the clean-up after a failed netlist write
   * - ``tests/layout/array_netlist.tcl``
     - The 7-by-2 netlist against the hand-written
       ``tests/cases/array_nfet_7x2_w2_l1.spice``, the port indices, and one
       instance line per unit with no ``m=``
   * - ``tests/array_bench.test``
     - The bench's figures on netlists of known current ratio, and a refused
       run on a netlist with a device that the kit lacks
   * - ``tests/cells_listed.test``
     - ``signoff/primitives.toml`` lists every size of ``cells/primitives.tcl``
   * - ``tests/layout/mirror_rejects.tcl``
     - Each rejected count, side and unit size just past its limit, garbled
       and missing sides, sizes on each limit, and rows whose column roles
       are too few or unknown
   * - ``tests/layout/mirror_netlist.tcl``
     - The 1:64 netlist against the hand-written
       ``tests/cases/mirror_nfet_8x1_1x8_w2_l1.spice``, the units of each side
       of the 1:8 mirror, and the port indices
   * - ``tests/mirror_plan.test``
     - The chain order of the 1:8 mirror and of the same counts the other way
       round, the ABBA order of equal sides, the role of each column, and the
       pairing and symmetry rules for every plan up to 24 chains a side
   * - ``tests/mirror_bench.test``
     - The bench's figures on netlists of ratio 7 and 28/3, where it must read
       -12.5 % and +16.67 %, a refused run on a netlist with a device that the
       kit lacks, and refused logs with an error line or a missing, unparsed,
       misplaced or stray figure
