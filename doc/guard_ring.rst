Guard ring
==========

``primitives::guard_ring`` draws a closed p+ substrate ring around a given
rectangle and ties it to a named net. The ring's inner edge is the
rectangle, so the caller leaves its own clearance inside it, and the ring
returns its outer rectangle. It is drawn as four overlapping sides of tap
diffusion under psdm, with licons along every side at the given pitch, li
over the whole ring and a met1 ring over mcons, so the net can be reached
from met1 anywhere around it. The net is a met1 port on the bottom side.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least value
     - Reason
   * - width
     - 250 nm
     - one licon with 40 nm of tap on each side
   * - contact pitch
     - 340 nm
     - licon size and spacing; mcons are placed at the same pitch, or at
       360 nm where that is denser than they may be

``GuardRing::new`` refuses a width or a pitch under these values or off the
5 nm grid. The licon rows of the bottom and top sides stop 120 nm short of
the outer corners, because the tap must enclose a licon by 120 nm in one
direction and a narrow ring has only 40 nm across. The left and right rows
stop a licon space short of them. An inside rectangle under 630 nm is
refused, because the psdm ring would leave a hole narrower than the implant
spacing.

The unit tests in ``src/primitives/guard_ring.rs`` check that the ring is
closed on tap, li and met1 (every point of the loop midway through the
width is covered), that the inner and outer edges are where they should be,
that the cuts keep their pitch and spacing at the corners, and that ``new``
refuses 245 nm and a 335 nm pitch and takes 250 nm and 340 nm.

Two cells carry the ring through the sign-off.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Contents
   * - ``guard_ring_empty``
     - 3.75 x 3.75
     - the ring around an empty box of 3 um, port VSS
   * - ``guard_ring_nfet``
     - 2.40 x 2.23
     - the ring around one nfet_01v8_lvt of 0.84/0.15 um in two fingers,
       ports D, G, S and VSS, with the body on VSS

Both are clean in Magic's full rules and the kit's KLayout deck in
``signoff run signoff/regfile.toml``, and ``guard_ring_nfet`` matches its
schematic. The empty ring has no device, and LVS refuses a schematic without
one, so its LVS item stays open in ``signoff/pending`` with a reason
starting ``tool:``. Its place is taken by the unit tests above and by the
port test (``tests/ports.rs``), which checks that the cell pins VSS and
nothing else.

The nfet's clearance to the ring comes from its drawn shapes: 270 nm of
diffusion, 55 nm of poly, 170 nm of li, 140 nm of met1, and 235 nm from a
poly licon. The last is more than the tap rules alone ask for, because
Magic checks the poly contact against the ring's tap as p+ diffusion.

The block's own ring around the whole register file, and our own KLayout
check that a closed ring of tap surrounds every device, come with the block.
