Primitive library
=================

matchstack draws its matched devices with Magic's paint layers, from Tcl
procedures that run inside Magic in batch mode. No layout cell of the kit is
copied. Each procedure creates one cell, labels its ports on metal 1 and
writes the cell's reference netlist beside the layout. This release holds the
unit array, from which the mirrors, pairs and blocks of later releases are
drawn.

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

Generated sizes
---------------

``cells/primitives.tcl`` lists the sizes that ``make cells`` generates and that
``signoff/primitives.toml`` judges. ``cells/build.tcl`` draws each one and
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
