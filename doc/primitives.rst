Primitive library
=================

matchstack draws its matched devices with Magic's paint layers, from Tcl
procedures that run inside Magic in batch mode. No layout cell of the kit is
copied. Each procedure creates one cell, labels its ports on metal 1 and
writes the cell's reference netlist beside the layout. This release holds the
unit array, the ratioed mirror and the common-centroid pair, all drawn from
the same rows, and the closed tap ring that guards them. A layout check reads
each built cell and confirms its ring and its end dummies.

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
     - 0.42 to 13.875, on the 0.005 um grid
   * - ``-l``
     - Unit length in um
     - 0.15 to 20.2, on the 0.005 um grid
   * - ``-ring``
     - Guard ring on the body
     - ``0`` (default) or ``1``
   * - ``-netlist``
     - Folder for the reference netlist
     - Default ``build/netlist``
   * - ``-name``
     - Cell name
     - Default ``array_<n|p>fet_<P>x<S>_w<W>_l<L>``, with ``_ring`` added for
       a ringed array

In a default name, W and L are written in um without trailing zeros, with
``p`` for the decimal point. A unit of W 0.42 um and L 0.15 um gives
``w0p42_l0p15``.

The largest L is the largest that the kit's model cards cover. One grid step
beyond it, ngspice finds no model bin for either device.

The largest W is set by latch-up. Magic's LU.2 and LU.3 rules grow each tap
contact by 14.915 um and flag any n or p diffusion left outside. The row's tap
contact sits 1.04 um below the diffusion, so a unit of W 13.875 um is the
widest that its own tap reaches. At 13.88 um both devices fail LU.2 or LU.3.
The procedure refuses a wider unit with an error that names the largest
width::

   matchstack: parameter -w: 50 um is above 13.875 um, the widest unit whose diffusion stays within latch-up reach of its row's tap

A guard ring does not lift the limit, because its sides lie too far from the
middle of a long row. A wider device is drawn as more units in parallel.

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
     - Body tap and every dummy terminal, metal 1 rail at the bottom, or the
       guard ring when the array has one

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

With ``-ring 1`` a guard ring surrounds the row, and the body rail runs out to
both sides of the ring.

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
   * - ``-ring``
     - Guard ring on the body
     - ``1`` (default) or ``0``
   * - ``-netlist``
     - Folder for the reference netlist
     - Default ``build/netlist``
   * - ``-name``
     - Cell name
     - Default ``mirror_<n|p>fet_<Pin>x<Sin>_<Pout>x<Sout>_w<W>_l<L>``, with
       ``_noring`` added for a mirror without its ring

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
     - Guard ring, body tap and every dummy terminal

The reference netlist lists the input chains first. Nodes inside an input
chain are named ``i<chain>_<position>`` and those inside an output chain
``o<chain>_<position>``. The title line gives the ratio, for example
``1:8 mirror of 28x1 input against 7x2 output``.

Layout
~~~~~~

Both arrays share one diffusion strip, one poly gate bus and one row of
dummies, so every unit of the mirror sees the same surroundings. A guard ring
surrounds the row. The drain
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

The guard ring
--------------

``matchstack::ring`` paints a closed tap ring around a box of the cell that is
open in Magic's edit window. Around nfet devices it is a p+ substrate ring of
``psd``, ``psc``, local interconnect and metal 1. Around pfet devices it is an
n+ ring of ``nsd`` and ``nsc`` in an n-well that covers the ring and all that
it encloses. The ring is one port, labelled on its metal 1.

.. code-block:: tcl

   load guarded
   matchstack::ring -device nfet_01v8 -box {0 0 10 5}

This paints a p+ ring whose tap runs from -0.71 to 10.71 um in x and from
-0.71 to 5.71 um in y, and labels its metal 1 as port ``tap``. The procedure
returns a dictionary of boxes in um. ``outer`` is the outer edge of the tap,
``metal`` and ``inner`` are the outer and inner edges of the metal 1 frame,
and ``label`` is the box on the bottom side that carries the label.

The array, the mirror and the pair draw the same ring around their rows when
``-ring`` is 1, which is the default for the mirror and the pair. The ring then
carries the port ``b``, and each row's body rail runs out to both of its
sides.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Option
     - Meaning
     - Accepted values
   * - ``-device``
     - The devices that the ring guards, which set its kind
     - As for the array
   * - ``-box``
     - The box to enclose, as ``{x0 y0 x1 y1}`` in um
     - Four numbers on the 0.005 um grid, lower left corner first, with area
   * - ``-port``
     - Name of the ring's port
     - A plain identifier, default ``tap``
   * - ``-index``
     - Index of the ring's port
     - Whole number from 1 to 256, default 1

Layout
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Feature
     - Size
   * - Space from the box to the tap
     - 0.3 um
   * - Tap width
     - 0.41 um
   * - Contact and via strips, centred in the tap
     - 0.17 um
   * - Metal 1 frame
     - 0.23 um
   * - n-well beyond the n+ tap
     - 0.18 um

The tap, its local interconnect and its metal 1 run unbroken round all four
sides. The contact strips of the left and right sides stop 0.19 um short of
those of the top and bottom, because strips that met in a corner would put two
cuts closer than their spacing. The 0.3 um space clears the largest spacing
between the ring and the diffusion, poly, local interconnect and metal 1 of
the rows inside.

The procedure paints into the cell that is open and does not start a cell of
its own. It refuses a garbled box, a box with its corners swapped or with no
area, an unknown device and a port name that is not a plain identifier, with
an error that names the parameter, before it paints anything.

The common-centroid pair
------------------------

``matchstack::pair`` draws a differential pair of unit ``nfet_01v8`` or
``pfet_01v8`` devices in two rows. Half of each side sits in each row, placed
so that the gate centroids of the two sides coincide in x and in y. Every row
has a dummy at both ends, and a guard ring surrounds both rows. The pair is
the input device of Gm1 in the first stage and of the oscillator's
comparator.

.. code-block:: tcl

   matchstack::pair -device pfet_01v8 -units 4 -w 10 -l 10

This draws the cell ``pair_pfet_4_w10_l10``, four units of W 10 um and L 10 um
on each side, or 400 um2 of gate per side. It writes the reference netlist
to ``build/netlist/`` and returns the cell's name.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Option
     - Meaning
     - Accepted values
   * - ``-device``
     - Unit device
     - As for the array
   * - ``-units``
     - Number of units on each side
     - Even number from 2 to 256
   * - ``-w``
     - Unit width in um
     - 0.42 to 13.505, on the 0.005 um grid
   * - ``-l``
     - Unit length in um
     - 0.19 to 20.2, on the 0.005 um grid
   * - ``-ring``
     - Guard ring on the body
     - ``1`` (default) or ``0``
   * - ``-netlist``
     - Folder for the reference netlist
     - Default ``build/netlist``
   * - ``-name``
     - Cell name
     - Default ``pair_<n|p>fet_<N>_w<W>_l<L>``, with ``_noring`` added for a
       pair without its ring

The count must be even because each row holds half of each side. A single
unit a side cannot share a centroid across two rows, so the smallest pair,
``-units 2``, holds one unit of each side in each row. The shortest unit is
0.19 um, because each gate has its own poly pad, 0.27 um wide, and the pads of
two neighbouring short gates must stay 0.21 um apart. The widest unit is
13.505 um, less than the array's, because a third rail sits between the
diffusion and the tap.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Port
     - Index
     - Connection
   * - ``d1``
     - 1
     - Drains of side 1
   * - ``d2``
     - 2
     - Drains of side 2
   * - ``g1``
     - 3
     - Gates of side 1
   * - ``g2``
     - 4
     - Gates of side 2
   * - ``s``
     - 5
     - Common source of both sides
   * - ``b``
     - 6
     - Guard ring, body taps and every dummy terminal

The reference netlist has one instance line per unit, side 1 first, with no
``m=``.

Layout
~~~~~~

Each row is one diffusion strip of single-gate units between two dummies,
with drain and source columns in turn. Two units that share a drain column
belong to one side, so the lower row runs 1 2 2 1 1 2 2 1 and so on, and the
upper row holds the other side at every place. For four units a side this is
ABBA over BAAB. Each side then has half of its units in each row and the same
sum of places along the rows, so the centroids coincide exactly.

The upper row is the lower one reflected about a horizontal axis, so the two
rows face each other across the gate rails. Each gate has its own poly
contact, and a strip of local interconnect takes it to its rail. The ``g1``
rail of each row lies next to it, and the ``g2`` rail between them serves both
rows. The two ``g1`` rails join round the right-hand end of ``g2``. Under each
row lie the ``s``, ``d1`` and ``d2`` rails and the body rail over the row's
tap, all in metal 1. Nested metal 1 straps at the left end join each rail to
its copy in the other row, the innermost rail by the innermost strap, so no
strap crosses another rail. A pfet pair sits in one n-well.

The Gm1 size, ``pair_pfet_4_w10_l10``, covers 1804 um2 with its ring, from the
figures of one ``signoff run signoff/primitives.toml`` on this release.

Errors
~~~~~~

The pair checks its parameters as the array does and leaves no cell or
netlist behind when it refuses a size. An odd count is refused with an error
that says why::

   matchstack: parameter -units: count 3 is odd, and each of the two rows holds half of each side

Generated sizes
---------------

``cells/primitives.tcl`` lists the sizes that ``make cells`` generates and that
``signoff/primitives.toml`` judges. Each size is drawn as nfet and as pfet.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Procedure
     - Sizes
   * - ``array``
     - 1-by-1, 7-by-2, 28-by-1, 1-by-8, 4-by-4 and 8-by-8 of the W 2 um, L 1 um
       unit, the 7-by-2 again in its guard ring, the smallest unit of W
       0.42 um and L 0.15 um, a 2-by-2 of W 0.5 um and L 4 um, and a 1-by-1
       of the widest unit, W 13.875 um and L 0.15 um
   * - ``mirror``
     - The 1:8 mirror of 28-by-1 against 7-by-2, a 1:1 mirror of 4-by-1
       against 4-by-1 and a 1:64 mirror of 8-by-1 against 1-by-8, all of the
       W 2 um, L 1 um unit in their guard rings
   * - ``pair``
     - Two and four units a side of the W 2 um, L 1 um unit, and four units
       a side of W 10 um and L 10 um, the expected size of Gm1

``cells/build.tcl`` draws each one and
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

Offset of the Gm1 pair
----------------------

The ``pair`` bench, ``benches/primitives/pair.sp``, measures the input offset
of the extracted ``pair_pfet_4_w10_l10`` at the current of Gm1. An 8 nA tail
current feeds ``s`` from the supply, so each side carries 4 nA in weak
inversion. The body is on the supply, ``g2`` is held at 0.6 V and both drains
at 0.3 V through sources that sense their currents. A servo drives ``g1``
until the two drain currents are equal, and the bench prints
V(g1) - V(g2) in mV as ``offset_sigma_mv``. The servo's drive is limited to
0.2 V either way, because gate leakage gives the loop a second balance with
``g1`` near 10 V. The bench refuses a run in which either drain carries more
than 5 % away from half the tail current.

The stretch row ``pair_offset`` runs the bench once for each of 40 mismatch
samples at tt and takes the standard deviation. One ``signoff run
signoff/primitives.toml`` on this release read a sigma of 0.454 mV against the
row's 1 mV.

``tests/pair_bench.test`` runs the bench on netlists with a 2 mV source
planted in series with the gates of one side. With the source's plus terminal
towards the gates, a source on side 1 must read -2 mV and one on side 2 must
read +2 mV, each within 0.05 mV.

The ring and dummy check
------------------------

``make check-rings`` runs ``cells/check_rings.tcl`` in Magic. It reads the
built layout of every cell in ``build/cells.txt`` whose name starts with
``mirror_`` or ``pair_`` or ends in ``_ring``, and confirms two things from the
layout file alone.

* The cell is enclosed by a closed tap ring of the right kind, p+ around nmos
  gates and n+ around pmos gates. The ring is the tap region whose bounding
  box encloses all the gates, and it is closed when its tap covers the whole
  perimeter of that box.
* Every row of matched units has a dummy at both ends. A row is the set of
  diffusion islands with gates at one height. A dummy is an island with one
  gate whose diffusion contacts and gate contact share local interconnect with
  a tap contact.

The check prints one line for each cell and ends with a line ``N passed, N
failed``. It exits with an error when a cell fails, when it cannot read a
layout, or when the cell list is missing or selects no cell. A layout file
with a line that it does not understand, an unknown layer or a subcell fails
with a message that names the line.

To check one cell from the Magic console, load the package and call the
procedure on the layout file. It returns the line for a good cell and raises
an error with the line for a bad one.

.. code-block:: tcl

   matchstack::ring_check build/mag/mirror_nfet_8x1_1x8_w2_l1.mag

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - Line printed
   * - Good cell
     - ``pass mirror_nfet_8x1_1x8_w2_l1: p+ ring closed around 16 nmos
       gates, 1 row with dummies at both ends``
   * - Gap in a ring side
     - ``FAIL CELL: p+ ring open on its top side at x 3.450 to 3.455 um``,
       with ``at y`` for the left and right sides
   * - No ring
     - ``FAIL CELL: no p+ tap ring around the nmos gates``, with the open
       sides of the largest p+ tap region in brackets
   * - Missing dummy
     - ``FAIL CELL: no dummy at the left end of row 2 (y 5.500 to 7.500
       um)``, rows counted from the bottom
   * - Unreadable layout
     - ``FAIL CELL: no layout file PATH``, or the line that could not be read

Planted faults
~~~~~~~~~~~~~~

Two faults of ``signoff/primitives.toml`` show that the check catches a damaged
layout that DRC and LVS pass. Each patch damages a copy of the generator, the
copy's cells are rebuilt with ``make -B cells``, and ``make check-rings`` must
fail with the line given.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Fault
     - Damage
     - Line that the check prints
   * - ``ring_opened``
     - ``tests/faults/ring_opened.patch`` leaves the top side out of the ring
       of ``mirror_nfet_28x1_7x2_w2_l1``
     - ``FAIL mirror_nfet_28x1_7x2_w2_l1: p+ ring open on its top side``
   * - ``dummy_removed``
     - ``tests/faults/dummy_removed.patch`` leaves out the right-hand dummy of
       the upper row of ``pair_pfet_4_w10_l10``
     - ``FAIL pair_pfet_4_w10_l10: no dummy at the right end of row 2``

With either patch applied in a scratch copy, ``signoff run
signoff/primitives.toml --only drc,lvs`` passed on all 32 cells, so only the
ring and dummy check sees these faults.

Limits of the check
~~~~~~~~~~~~~~~~~~~

The check does not follow a dummy's tie through metal 1, accepts a tap contact
of either kind as a dummy's tie, and does not look at the n-well around an n+
ring. It checks that the gates lie inside the ring but not every edge of the
diffusion, and it passes a cell in which any one of several nested rings is
closed. A notch in the outer edge of a ring counts as an opening even where
the ring stays joined.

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
   * - ``tests/layout/ring_rejects.tcl``
     - The ring's boxes around a known box, its one port label, and each
       garbled box, device, port name and index refused
   * - ``tests/layout/pair_rejects.tcl``
     - Each rejected count and unit size just past its limit, odd counts,
       garbled and missing values, and sizes on each limit
   * - ``tests/layout/pair_netlist.tcl``
     - The pair of four units a side against the hand-written
       ``tests/cases/pair_nfet_4_w2_l1.spice``, the side of each place in the
       lower row, the shared centroid of both sides for counts up to 30, and
       the drain column roles
   * - ``tests/pair_bench.test``
     - The bench's figure on netlists with 2 mV planted in either side, where
       it must read -2 and +2 mV, refused runs on a netlist that the kit
       cannot read, on a pair with an open side and without ngspice
   * - ``tests/layout/ring_check.tcl``
     - The check on small layouts in ``tests/cases/rings/``: good one-row,
       two-row and pfet cells, a one-step gap in each side of a ring in turn,
       a missing ring and a ring of the wrong kind, a dummy missing at the
       left and at the right end, a two-row cell whose second row lost a
       dummy, untied and two-gate dummies, and missing, empty and garbled
       files, and the cell list with a failing cell first and last
   * - ``tests/check_rings_script.test``
     - The exit status of ``cells/check_rings.tcl`` in Magic on a list of good
       cells, on one failing cell of two in either order, and without a cell
       list
