Primitive library
=================

matchstack draws its matched devices with Magic's paint layers, from Tcl
procedures that run inside Magic in batch mode. No layout cell of the kit is
copied. Each procedure creates one cell, labels its ports on metal and
writes the cell's reference netlist beside the layout. The library holds
every primitive that the first stage and the oscillator are built from. The
unit array, the ratioed mirror and the common-centroid pair are drawn from
the same rows of transistors. The MIM capacitor array, the resistor string
and the 1:8 pnp array complete the set. The mirrors, the pairs, the MIM
arrays and the resistor strings each sit in a closed tap ring. A layout check
reads each built mirror, pair and ringed array and confirms its ring and its
end dummies.

Loading the library
-------------------

Start Magic with the kit's start-up file and load the package:

.. code-block:: tcl

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

   lappend auto_path /path/to/matchstack/lib
   package require matchstack

The rule values that the procedures use are held in one place,
``lib/matchstack/rules.tcl``. Its ``rules`` dictionary holds the layout
rules and device limits, ``resistor_card`` the values of the kit's
res_xhigh_po card, and the ``devices`` and ``bipolars`` tables the devices
that the procedures draw.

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

The MIM capacitor array
-----------------------

``matchstack::capmim`` draws one or two capacitors from equal
``cap_mim_m3_1`` units on a common bottom plate. The units of each capacitor
are placed in point-symmetric pairs round the array's centre, so every
capacitor has its centroid at the centre. A ring of dummy units surrounds
the array, and a p+ tap ring surrounds the whole. The arrays serve as C1 and
C2 of the first stage and as the oscillator's load capacitors.

.. code-block:: tcl

   matchstack::capmim -counts {1 8} -w 20 -l 20

This draws the cell ``capmim_1_8_w20_l20``, a capacitor of one unit and one
of eight, each unit 20 um square. It writes the reference netlist to
``build/netlist/`` and returns the cell's name.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Option
     - Meaning
     - Accepted values
   * - ``-counts``
     - Units of each capacitor, first capacitor first
     - One or two whole numbers from 1 up, at most one of them odd, with a
       total of at most 256
   * - ``-w``
     - Unit width in um, the side of the cap layer along x
     - 2 to 30, on the 0.005 um grid
   * - ``-l``
     - Unit length in um, the side along y
     - 2 to 30, on the 0.005 um grid
   * - ``-netlist``
     - Folder for the reference netlist
     - Default ``build/netlist``
   * - ``-name``
     - Cell name
     - Default ``capmim_<N1>_<N2>_w<W>_l<L>``

The unit sizes are those that the kit's own generator draws. Only one count
may be odd, because an odd count needs the array's centre unit. An array
holds at most two capacitors, because both are routed in metal 4 without a
crossing, and a third would need one. Draw more capacitors as more arrays.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Port
     - Index
     - Connection
   * - ``a1``
     - 1
     - Top plates of the first capacitor, on the bus above the array
   * - ``a2``
     - 2
     - Top plates of the second capacitor, on the bus below the array
   * - ``b``
     - 2 or 3
     - Bottom plate, dummy units and the tap ring

A single capacitor has the ports ``a1 b``. The reference netlist has one
instance line for each unit, with the top plate first as the kit's LVS
expects, and no ``m=``. Its title line gives each capacitor's value at tt
from the kit's card, 2 fF/um2 over the unit with each side grown by 0.15 um.

Layout
~~~~~~

The units sit on a grid, with the columns 1.41 um apart and the rows 1.2 um
apart. The grid is as near square as the unit count allows, and both of its
sides are odd when the total count is odd. Places are filled in
point-symmetric pairs from the centre outwards. Each pair goes to the
capacitor with the largest share of its units still to place, so both
capacitors spread from the centre to the edge. On equal shares the smaller
capacitor goes first, so listing the counts the other way round only swaps
the labels. An odd count puts one unit in
the centre. Places left over are dummies, and they lie at the outside of the
grid.

One metal 3 plate runs under every unit and the dummy ring. Each unit's top
plate is a metal 4 plate over its contact. A unit of the first capacitor is
strapped to a wire in the channel on its left, which runs up to the ``a1``
bus above the plate. A unit of the second capacitor is strapped to a wire in
the channel on its right, which runs down to the ``a2`` bus below. A channel
thus holds at most one wire of each capacitor, and no strap crosses a wire.
Each dummy's top plate drops through a via3 in the gap below it to the bottom
plate. A metal 3 strap on the left takes the plate through via2 and via1 to
the tap ring's metal 1, where ``b`` is labelled.

The extracted 1:8 pair has 8.7 fF of coupling between its two top plates,
1.1 % of a unit, from one ``signoff run signoff/primitives.toml`` on this
release. Its first capacitor, the unit in the centre, is surrounded by units
of the second, and its wire runs beside them on its way out.

Errors
~~~~~~

The array checks its parameters as the other procedures do and leaves no
cell or netlist behind when it refuses a size, for example::

   matchstack: parameter -counts: counts {3 5} are both odd, and only one capacitor can hold the centre unit

The resistor string
-------------------

``matchstack::resistor`` draws a resistor of the kit's ``res_xhigh_po`` poly,
2 kOhm per square, as a string of N equal segments. The segments stand side
by side in parallel columns and are joined head to head in metal 1, so the
current runs up one column and down the next. A dummy segment stands at both
ends of the string, and a p+ tap ring surrounds it all. You give the value in
ohms and one of the kit's fixed widths, and the procedure works out the count
and the body length from the kit's typical model card.

The strings set the biases of the design. The 2.7 MOhm string carries the
20 nA of a PTAT branch with ln 8 across it, and a string of 20 MOhm serves as
the oscillator's feedback resistor.

.. code-block:: tcl

   matchstack::resistor -r 2700000 -w 0.35

This draws the cell ``resistor_w0p35_r2700k``, 23 segments of W 0.35 um with
a body of 15.785 um each, writes ``build/netlist/resistor_w0p35_r2700k.spice``
and returns the cell's name.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Option
     - Meaning
     - Accepted values
   * - ``-r``
     - Resistance in ohms
     - A positive number, at least one segment of the shortest body, see
       below
   * - ``-w``
     - Segment width in um
     - ``0.35``, ``0.69``, ``1.41``, ``2.85`` or ``5.73``
   * - ``-segments``
     - Number of segments in the string, N
     - Whole number from 1 to 256. Left out, the procedure chooses it
   * - ``-netlist``
     - Folder for the reference netlist
     - Default ``build/netlist``
   * - ``-name``
     - Cell name
     - Default ``resistor_w<W>_r<R>k``

The kit draws ``res_xhigh_po`` only at the five widths of the table, each
under its own device name, ``sky130_fd_pr__res_xhigh_po_0p35`` for W 0.35 um
and so on. In a default name, W is written as for the array and R in kOhm,
with ``p`` for the decimal point. The three signed-off sizes are
``resistor_w0p35_r100k``, ``resistor_w0p35_r2700k`` and
``resistor_w0p35_r20000k``.

Without ``-segments``, the procedure takes the count whose string, dummies
included, comes closest to square. The string's width is that of N + 2
columns and the spaces between them, and its height is one body and two
heads. A given count keeps that count, and the bodies grow or shrink to
match.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Port
     - Index
     - Connection
   * - ``p``
     - 1
     - Lower head of the first segment, on its metal 1
   * - ``n``
     - 2
     - Free head of the last segment, the upper one for an odd count and the
       lower one for an even count
   * - ``b``
     - 3
     - Tap ring on the substrate and both heads of each dummy

The reference netlist has one instance line per segment, from ``p`` through
the joints ``join1``, ``join2`` and so on to ``n``, each with ``b`` as its
substrate. It gives the kit's device name, ``w=`` and ``l=``, and no ``m=``.
The dummies are shorted to ``b`` and left out. The title line gives the
asked value, the drawn value on the card, the count and the size, for
example::

   * resistor_w0p35_r2700k: res_xhigh_po string asked 2700000 ohm, drawn 2700121 ohm, 23 segments of W 0.35 um, L 15.945 um

Layout
~~~~~~

Each segment is one straight column of ``xpolyres`` with a head of
``xpolycontact`` at each end. A head is as wide as the body and 2.16 um long,
the length by which Magic's rules require the contact to extend a precision
resistor. A strip of ``mcon`` inset 0.08 um from the head's edges and metal 1
over it cover each head. The columns stand 0.48 um apart, the kit's spacing
between resistor poly and any other poly, and the turns of the string are
metal 1 straps between neighbouring heads. No poly bends, so every segment
extracts as a straight device with Magic's width and length.

The two dummies are the end columns, of the same size as the segments. Metal
1 ties both heads of each dummy to the side of the ring next to it. The ring
is the one that ``matchstack::ring`` draws around nfet devices, placed so
that its tap stays 0.48 um from the resistor poly.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - Cell
     - Segments
     - Body in um
     - l in um
     - Area in um2
   * - ``resistor_w0p35_r100k``
     - 6
     - 2.13
     - 2.29
     - 69.5
   * - ``resistor_w0p35_r2700k``
     - 23
     - 15.785
     - 15.945
     - 493.6
   * - ``resistor_w0p35_r20000k``
     - 59
     - 45.825
     - 45.985
     - 2722.5

The areas are those of one ``signoff run signoff/primitives.toml`` on this
release, ring included.

Sizing from the card
~~~~~~~~~~~~~~~~~~~~

The procedure sizes the string from the typical card that signoff simulates,
the subcircuit ``sky130_fd_pr__res_xhigh_po`` of
``models_resistors.spice`` with ``parameters_res_nom.spice``. The card's
values are held once, in the ``resistor_card`` dictionary of
``lib/matchstack/rules.tcl``. For a segment of width w and length l in um,
the card gives

.. math::

   w' = w - 0.056 - 0.0672 \max(0.69 - w, 0)

   R_{segment} = 2000 \frac{l - 0.0592}{w'} + 2 \frac{188.2}{w' + 1.41}

in ohms. The second term is the two heads, and the last term of w' is the
card's current crowding below 0.69 um. Here l is the model's length, which
is what Magic extracts, the drawn body plus 0.16 um.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 25 25

   * - W in um
     - w' in um
     - Head in ohm
     - Body in ohm per um of l
     - Least value in ohm
   * - 0.35
     - 0.271152
     - 111.947
     - 7375.9
     - 3548.966
   * - 0.69
     - 0.634
     - 92.074
     - 3154.6
     - 1606.231
   * - 1.41
     - 1.354
     - 68.090
     - 1477.1
     - 802.058
   * - 2.85
     - 2.794
     - 44.767
     - 715.8
     - 412.225
   * - 5.73
     - 5.674
     - 26.567
     - 352.5
     - 212.034

The procedure divides the value by the count, solves for the body and rounds
it to the 0.005 um grid. The drawn value is then within half a grid step of
each segment from the asked one, 18.4 ohm a segment at W 0.35 um. The
signed-off strings read 100069, 2700121 and 19999212 ohm on the card.

The least value is one segment of the shortest body. Magic's width rule on
``uhrpoly``, P+ poly.1a, asks for 0.35 um in both directions, so the
shortest body is 0.35 um and its l is 0.51 um.

Errors
~~~~~~

The procedure checks every parameter before it draws anything, and leaves no
cell or netlist behind when it refuses a size. Each refusal names the
parameter.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Option
     - Refused when
   * - ``-r``
     - Missing, not a plain number in ohms, zero or negative, below the least
       value for the width, or so large that the squarest string needs more
       than 256 segments, which is above 397084849 ohm at W 0.35 um
   * - ``-w``
     - Not one of the kit's five widths
   * - ``-segments``
     - Not a whole number, below 1, above 256, or so many that a segment's
       body falls below 0.35 um

For example::

   matchstack: parameter -r: 3000 ohm is below 3548.966 ohm, one segment of the shortest body, 0.35 um, at W 0.35 um
   matchstack: parameter -segments: count 29 gives each segment a body of 0.335 um, below the minimum of 0.35 um

What signoff checks
~~~~~~~~~~~~~~~~~~~

The three strings pass signoff's drc, lvs, pex and lef checks. Signoff's LVS
merges the segments in series into one resistor between ``p`` and ``n`` and
does not compare resistor bodies, so it confirms the connection of the
string but not its value. The values are held by the resistor bench at tt and by the netlist tests.

The ``w=`` of the reference netlist records the width for the reader. Magic
extracts ``l=`` alone for the fixed-width devices, and the kit's subcircuits
set w themselves, so neither the extracted netlist nor a simulation of the
reference netlist uses it.

The configuration keeps ``parasitics = "c"``, because Magic's resistance
extraction can fail on a cell with no MOS device. The extracted strings
therefore carry the wiring capacitance alone.

The 1:8 pnp array
-----------------

``matchstack::pnp`` draws the 1:8 array of vertical ``pnp_05v5`` devices
that sets the PTAT current of the stage's bias. Nine devices of emitter size
W 3.4 um by L 3.4 um stand in a 3 by 3 block. The single device, emitter
``e1``, sits in the centre, and the eight others, emitter ``e8``, surround
it, so both sides share one centroid. All bases are tied to ``b``, and every
collector is the substrate, ``c``.

.. code-block:: tcl

   matchstack::pnp

This draws the cell ``pnp_w3p40_1x8``, writes
``build/netlist/pnp_w3p40_1x8.spice`` and returns the cell's name, as the
array does.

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
     - ``pnp_05v5_W3p40L3p40`` (default), or the same with ``sky130_fd_pr__``
   * - ``-netlist``
     - Folder for the reference netlist
     - Default ``build/netlist``
   * - ``-name``
     - Cell name
     - Default ``pnp_w3p40_1x8``

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Port
     - Index
     - Connection
   * - ``e1``
     - 1
     - Emitter of the centre device, metal 3 strap at the right-hand edge
   * - ``e8``
     - 2
     - Emitters of the eight outer devices, joined in metal 2
   * - ``b``
     - 3
     - Base rings of all nine devices, joined in metal 1
   * - ``c``
     - 4
     - Collector taps round and between the wells, metal 1 frame round the
       block

The reference netlist has one instance line per device, the centre device
first, with no ``m=``. Each line follows the kit's pin order, collector,
base and emitter, which is also the order in which Magic extracts the
device::

   X0 c b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
   X1 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

Layout
~~~~~~

Each device is drawn with Magic's paint layers. Its base is a square of the
``pnp`` well, and its emitter a square of ``pdiff`` filled with ``pdc``
contacts. An n+ ring of ``nsd`` and ``nsc`` inside the well contacts the
base, and p+ strips of ``psd`` and ``psc`` outside the wells collect the
current. The well and the emitter have the sizes of the kit's own device,
but no layout cell of the kit is copied.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Feature
     - Size
   * - Well, square
     - 5.17 um
   * - Emitter, square
     - 3.4 um
   * - Base ring width
     - 0.41 um
   * - Well beyond the base ring
     - 0.18 um
   * - Space from the base ring to the emitter
     - 0.295 um
   * - Pitch of the wells
     - 6.44 um
   * - Space between wells
     - 1.27 um
   * - Collector strip width
     - 1.01 um
   * - Space from a well to the collector strip
     - 0.13 um
   * - Block, drawn
     - 20.33 um square

Magic knows the device by its emitter area alone. The kit's extraction rule
takes an area between 11.55 and 11.57 um2 as the W3p40 device, so the emitter
is drawn as one square of exactly 11.56 um2.

The wells stand on one pitch, at the well spacing of 1.27 um. Each channel
between two wells holds one collector strip, 0.13 um from both wells, and
strips of the same width close the block on the outside. The collector
contacts run along each side of each well and stop where the strips cross.
Every well therefore sees the same collector tap at the same distance on all
four sides, whether it stands in the centre, at an edge or in a corner.
Local interconnect joins all the collector strips, and the outer strips also
carry a metal 1 frame, which takes the ``c`` label.

Each base ring carries a closed metal 1 frame, and a metal 1 strap joins the
frames of neighbouring devices across every channel. Each emitter is taken
up to a metal 2 pad. Metal 2 straps join the eight outer pads in a loop round
the centre. The centre pad goes up to metal 3, and a metal 3 strap takes it
into the channel above and along that channel to the right-hand edge, so no
outer emitter lies under it.

The metal differs between the places. The centre device alone has metal 3,
the corner devices have two base straps and the centre device four. Metal
does not touch the junctions, and the kit's model does not see it.

The block covers 423.5 um2 with its implant margins, from the figures of one
``signoff run signoff/primitives.toml`` on this release. The same run
extracted 33.1 fF of wiring capacitance.

Choice of device
~~~~~~~~~~~~~~~~

The array uses the W3p40 device only. The kit's smaller W0p68 device misses
the ``dvbe`` row at every corner, because base recombination takes a larger
share of its emitter current. In scratch ngspice runs of the bench's circuit
on a schematic netlist of nine W0p68 devices, with the corner models built as
signoff builds them, dVBE/(UT ln 8) read 1.039 to 1.044 at 20 nA a branch, at
tt, ss_hh and ff_ll and at 0 and 70 C. The same runs with W3p40 devices read
1.018 to 1.025.

Errors
~~~~~~

The procedure checks its options before it draws anything and leaves no
cell or netlist behind when it refuses one. The W0p68 device is refused with
its reason::

   matchstack: parameter -device: device 'pnp_05v5_W0p68L0p68' misses the dvbe row at every corner, because base recombination puts its dVBE/(UT ln 8) at 1.039 to 1.044 at 20 nA; draw pnp_05v5_W3p40L3p40

Any other device name is refused as unknown::

   matchstack: parameter -device: unknown device 'nokit_pnp', expected pnp_05v5_W3p40L3p40

A cell name that is not a plain identifier is refused as for the other
procedures.

Generated sizes
---------------

``cells/primitives.tcl`` lists the sizes that ``make cells`` generates and that
``signoff/primitives.toml`` judges. Each size of the array, the mirror and
the pair is drawn as nfet and as pfet.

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
   * - ``capmim``
     - Two and two units of the smallest unit, 2 um square, the 1:8 pair of
       20 um units, a 1:1 pair of eight 19.2 um units a side, about 6 pF each
       for the oscillator's loads, and one capacitor of 64 units of 19.6 um,
       about 50 pF for C2
   * - ``resistor``
     - Strings of 100 kOhm, 2.7 MOhm and 20 MOhm at W 0.35 um
   * - ``pnp``
     - The 1:8 array of nine ``pnp_05v5_W3p40L3p40`` devices,
       ``pnp_w3p40_1x8``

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

Ratio of the 1:8 MIM pair
-------------------------

The ``capmim`` bench, ``benches/primitives/capmim.sp``, measures the
extracted ``capmim_1_8_w20_l20``. It places two copies of the cell, with the
top plates at half the supply and the bottom plate at 0 V. In one copy,
``a1`` carries a 1 V AC source and ``a2`` and ``b`` are AC grounds. In the
other, ``a2`` is driven and ``a1`` and ``b`` are held. An AC run at 1 MHz
reads each capacitance as the current of a source divided by 2 pi f. The
card has no voltage term, so the DC bias does not move the figures. The
bench refuses a run in which either capacitor reads under 1 fF.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``ratio_err_pct``
     - The eight-unit capacitor against eight times the one-unit capacitor,
       each read from the current into the bottom plate, in percent
   * - ``total_ratio_err_pct``
     - The same ratio, each capacitor read from the current into its own top
       plate, which adds the coupling between the two top plates to both

The locked row ``cap_ratio`` holds ``ratio_err_pct`` within 1 % at every
corner. The stretch row ``cap_ratio_total`` holds ``total_ratio_err_pct`` to
the same limit. One ``signoff run signoff/primitives.toml`` on this release
read these values.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - ``ratio_err_pct``
     - ``total_ratio_err_pct``
   * - tt
     - -0.24 %
     - -1.11 %
   * - ss_hh
     - -0.21 %
     - -1.00 %
   * - ff_ll
     - -0.27 %
     - -1.25 %

The locked row is met. The stretch row is missed at tt and at ff_ll, by the
coupling between the top plates that the layout section describes.

``tests/capmim_bench.test`` runs the bench on hand-written netlists whose
figures follow from the card by hand. The reference netlist must read 0 %.
One 10 um unit added to the eight reads +3.1717 %, 206.045 fF over eight
times 812.045 fF. A coupling of 1 % of a unit between the top plates leaves
``ratio_err_pct`` at 0 % and moves ``total_ratio_err_pct`` to -0.8663 %. The
two capacitors exchanged read -98.4375 %. Each must hold within 0.01 %.

Value of the resistor strings
-----------------------------

The ``resistor`` bench, ``benches/primitives/resistor.sp``, puts 0.1 V across
each of the three extracted strings with ``n`` and ``b`` at 0 V, and prints
the deviation of each value from the asked one. The deck holds the asked
values as parameters, the values of the size entries in
``cells/primitives.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - String
     - Row
   * - ``value_100k_err_pct``
     - ``resistor_w0p35_r100k``
     - ``res_value_short``, stretch
   * - ``value_err_pct``
     - ``resistor_w0p35_r2700k``
     - ``res_value``, locked
   * - ``value_20000k_err_pct``
     - ``resistor_w0p35_r20000k``
     - ``res_value_long``, stretch

Each row judges its figure at tt alone, against 3 % either way, because the
kit's resistor corners move the sheet resistance from which the value is
computed. At ``res = "high"`` the sheet is 2300 ohm per square and at
``res = "low"`` 1700 ohm per square. The two stretch rows hold the shortest
and the longest string to the locked limit, because signoff's LVS does not
compare resistor values.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - Temperature
     - 100 kOhm
     - 2.7 MOhm
     - 20 MOhm
   * - tt
     - 27 C
     - +0.065 %
     - +0.0017 %
     - -0.0066 %
   * - ss_hh
     - 0 C
     - +15.046 %
     - +14.998 %
     - +14.991 %
   * - ff_ll
     - 70 C
     - -14.964 %
     - -15.001 %
     - -15.007 %

The tt figures are those of one ``signoff run signoff/primitives.toml`` on
this release, which runs the bench at tt alone, and the ss_hh and ff_ll
figures are from ``signoff sim signoff/primitives.toml resistor --corner
ss_hh`` and ``--corner ff_ll``. The extracted 2.7 MOhm string reads 76 ohm
below the card's 2700121 ohm, because the card's substrate term lowers the
value by about 3e-5 with the string above ``b``.

``tests/resistor_bench.test`` runs the bench on strings whose values follow
from the card by hand. The 2.7 MOhm string is 20 or 16 segments of l 20 um,
2946119.5 and 2356895.6 ohm, which must read +9.1155 % and -12.7076 %. The
100 kOhm string is one segment of l 15 or 12 um and the 20 MOhm string 100
or 80 segments of l 30 um. Each figure must hold within 0.1 points.

Temperature coefficient of the string
-------------------------------------

The card gives the body of ``res_xhigh_po`` the coefficients
tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 /K and tc2 = 2.7e-6 /K\ :sup:`2` at
tnom 25 C. ngspice does not apply them. The card writes the body's value in
terms of the voltage across it, for its voltage and substrate terms, and
ngspice drops the model's coefficients from a resistor whose value is written
that way.

``tests/resistor_tc.test`` shows this. It runs ``tests/cases/resistor_tc.sp``,
which loads the tt card with the same lines that signoff writes at the head
of each run, at 0, 27 and 70 C. The deck holds one kit segment of W 0.35 um
and l 100 um, a plain ngspice resistor of 737.4 kOhm with a model that
carries the card's tc1, tc2 and tnom, and the same resistor with its value
written in terms of its own voltage.

.. list-table::
   :header-rows: 1
   :widths: 20 27 27 26

   * - Temperature
     - Kit segment in kOhm
     - Plain resistor in kOhm
     - Voltage-dependent resistor in kOhm
   * - 0 C
     - 737.381
     - 784.179
     - 737.400
   * - 27 C
     - 737.381
     - 733.765
     - 737.400
   * - 70 C
     - 737.371
     - 659.470
     - 737.400

The test asserts that the kit segment stays within 0.01 % of its 27 C value
and of the card's 737.381 kOhm, and that the plain resistor moves by the
hand-computed factors of the card, 1.068705 at 0 C and 0.898748 at 70 C
against 27 C, within 0.01 %. The figures are from one run of the test on
this release.

This holds for every bias that you take from the string. Signoff's runs see
a flat resistor, and silicon sees about -2.5e-3 /K. A PTAT current
I = (kT/q) ln 8 / R rises by a factor of 1.256 from 0 to 70 C in signoff's
runs. With the card's coefficient the string falls by 15.9 % over the same
range, and the current rises by a factor of 1.494, 18.9 % more than
simulated. The first-order estimate, 2.47e-3 /K over 70 K, gives 17 %.

Judge any bias that comes from the string with the real coefficient, outside
signoff. Simulate a stand-in copy of the string in which each segment is a
plain resistor of the card's value with the card's tc1 and tc2. Give them in
a model with tnom = 25, as ``card_body`` in ``tests/cases/resistor_tc.sp``
does, because a tc1 and tc2 written on the instance count from ngspice's own
tnom of 27 C.

VBE difference of the 1:8 array
-------------------------------

The ``pnp`` bench, ``benches/primitives/pnp.sp``, forces 20 nA from the
supply into each emitter of the extracted ``pnp_w3p40_1x8``, with base and
collector at 0 V. 20 nA is the current of each branch of the stage's PTAT
core, and the error grows as the current falls. The bench reads the run's
temperature T from a behavioural source with ``v = temper`` and prints

.. math::

   \mathrm{dvbe\_err\_pct} = 100 \left( \frac{V(e1) - V(e8)}{(kT/q) \ln 8} - 1 \right)

with k/q taken as 8.617333262e-5 V/K. The ``dvbe`` row judges the figure
against 3 % either way at every corner, at 0 and 70 C.

The table gives the figures of one ``signoff run signoff/primitives.toml``
on this release, in percent.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 0 C
     - 70 C
   * - tt
     - +2.33
     - +1.97
   * - ss_hh
     - +2.51
     - +2.09
   * - ff_ll
     - +2.14
     - +1.84

The positive error comes from the recombination current in the base, which
grows as exp(VBE/(1.64 UT)) in the model card. It takes a larger share of
the emitter current in the eight outer devices, which run at an eighth of
the centre device's current density, so their VBE falls further below the
ideal one. The smallest margin is 0.49 % at ss_hh and 0 C.

``tests/pnp_bench.test`` runs the bench on netlists of plain pnp models with
only IS, BF and NF = 1, whose dVBE is (kT/q) times the log of the area ratio.
One device against eight must read 0 %, two against eight at 70 C must read
-33.33 %, and eight against one, as if the emitters were exchanged, must
read -200 %, each within 0.1 %.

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
   * - ``tests/layout/capmim_rejects.tcl``
     - Each rejected count and unit size just past its limit, three
       capacitors, two odd counts, garbled and missing values, the messages
       of the refusals, and sizes on each limit
   * - ``tests/layout/capmim_netlist.tcl``
     - The 1:8 netlist against the hand-written
       ``tests/cases/capmim_1_8_w20_l20.spice``, one line per unit, the ports
       of a single capacitor, the grid for each total, the shared centroid of
       every capacitor for twelve sets of counts, the odd unit in the centre,
       the cross-coupled 2 and 2, and the dummies of a grid that is not full
   * - ``tests/capmim_bench.test``
     - The bench's figures on hand-written netlists of known ratio, readings
       just inside and just past the tolerance, and refused runs on an open
       capacitor, a device that the kit lacks and a missing case file
   * - ``tests/layout/resistor_rejects.tcl``
     - Each value, width and count just past its limit, garbled and missing
       values, the messages of the refusals, and sizes on each limit
   * - ``tests/layout/resistor_netlist.tcl``
     - The 100 kOhm netlist against the hand-written
       ``tests/cases/resistor_w0p35_r100k.spice``, the port indices, default
       names, the card's value of a 0.35 by 100 um segment, the squarest
       count of each signed-off size, the drawn value within half a grid
       step, one line per segment, the dummies and the head that takes ``n``
   * - ``tests/resistor_bench.test``
     - The bench's figure on strings of known value, readings just inside
       and just past the tolerance, a swapped sign and a doubled value
       refused, and refused runs on a netlist with a device that the kit
       lacks and on a missing case file
   * - ``tests/resistor_tc.test``
     - The kit segment flat and the plain resistor following the card's
       coefficient at 0, 27 and 70 C, the voltage-dependent resistor flat,
       and refused runs without a temperature line and without ngspice
   * - ``tests/layout/pnp_rejects.tcl``
     - The W0p68 device by either name and its reason, unknown, kit-only,
       MOS and garbled device names, a missing option value, cell names that
       are not plain identifiers, and the drawn device by either name
   * - ``tests/layout/pnp_netlist.tcl``
     - The netlist against the hand-written
       ``tests/cases/pnp_w3p40_1x8.spice``, the port indices, one line per
       device with no ``m=``, and Magic's extraction of the drawn cell, with
       nine W3p40 devices of 11.56 um2 emitter on the pitch, ``e1`` in the
       centre, and every port on metal
   * - ``tests/pnp_bench.test``
     - The bench's figure on plain pnp netlists of area ratio 1:8, 1:4 at
       70 C and 8:1, where it must read 0, -33.33 and -200 %, refused runs on
       a netlist that the kit cannot read, on a missing case file and without
       ngspice, and readings past the tolerance, doubled or with exchanged
       emitters refused
