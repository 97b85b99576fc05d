regfile_bitcell
===============

The bitcell is an 8T cell. Two cross-coupled inverters hold the bit on ``Q``
and ``QB``, two access devices connect them to ``WBL`` and ``WBLB`` while
``WWL`` is high, and a two-device read stack pulls ``RBL`` low while ``RWL`` is
high and ``Q`` holds a 1. Reads never disturb the storage nodes, so the hold
noise margin is also the read margin. Every device is drawn under the logic
rules of the kit, lvt throughout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Direction
     - Description
   * - WBL, WBLB
     - met2, vertical
     - input
     - Write bitlines, driven to full swing during a write
   * - RBL
     - met2, vertical
     - output
     - Read bitline, precharged high, pulled low when ``Q`` is 1
   * - WWL, RWL
     - met1, horizontal
     - input
     - Write and read wordlines
   * - VDD, VSS
     - met1 rails on the top and bottom edges
     - supply
     - 1.2 V and ground

``Q`` and ``QB`` are labelled on li1, so a bench can probe ``xdut.q`` and
``xdut.qb``.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W/L (um)
   * - pull_up_a, pull_up_b
     - pfet_01v8_lvt
     - 0.42/0.50
   * - pull_down_a, pull_down_b
     - nfet_01v8_lvt
     - 0.42/0.15
   * - write_access_a, write_access_b
     - nfet_01v8_lvt
     - 0.42/0.15
   * - read_driver (gate ``Q``), read_access (gate ``RWL``)
     - nfet_01v8_lvt
     - 0.84/0.15

Layout
------

The tile is 3.96 um along the wordlines and 2.845 um along the bitlines. The
storage nMOS share one strip (WBL, access, Q, pull-down, VSS, pull-down, QB,
access, WBLB) with vertical poly, and the read stack has its own 0.84 um strip
to the right of it. The two pull-ups sit above in one strip, each centred over
its pull-down, so each gate column runs straight from the nMOS to the pMOS and
widens to 0.5 um over the p-diffusion. The gap between the strips carries the
cross-coupling on li1: ``Q`` on the lower track, ``QB`` on the upper one, each
with a poly contact placed so that the li of one net clears the contacts of the
other. A poly branch carries ``Q`` over the end of the storage strip to the
read driver.

``WWL`` is contacted on both access gates below the storage strip, and ``RWL``
on the read access gate above the read strip. Each bitline lands through
licon, mcon and via1 on its own met2 line. VSS runs along the bottom edge and
VDD along the top edge, each 0.295 um wide, so a row mirrored about its long
edge shares the rail with its neighbour. The n-well covers the top 0.84 um of
the tile and LVTN covers all of it.

Each tile carries its own p+ substrate tap (under the read strip, on the VSS
drop) and n+ well tap (at the top right, on the VDD rail), because Magic's
full rules check the latch-up distance of a lone cell. No shape reaches past
the tile, and no contact is shared across an edge. Shapes that meet an edge
(rails, wordlines, bitlines, n-well, implants and LVTN) merge with the same
shape of a mirrored neighbour, and every other shape keeps half of its spacing
rule from the edge. ``regfile_bitcell_3x3`` places the tile in all four
orientations (R0, MY, MX, R180), so that each of the four edges meets its
mirror image at least once, and it is signed off with the bitcell.

Results
-------

Figures of the extracted cell, at 1.2 V. The mismatch runs use the sign-off's
fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 38 30 32

   * - Figure
     - Value
     - Run
   * - Area (``bitcell_area``, at most 12 um2)
     - 11.27 um2
     - ``signoff run signoff/regfile.toml``
   * - Hold noise margin, worst of 50 samples at tt and 27 C (``hold_snm``,
       at least 100 mV)
     - 467.2 mV (mean 488.0 mV, sigma 7.8 mV)
     - ``signoff run signoff/regfile.toml``
   * - Hold noise margin, worst of 50 samples per corner
     - ss_hot 463.9, ff_cold 478.0, sf 428.3, fs 381.6 mV
     - ``signoff sim signoff/regfile.toml hold --corner C --samples 50``
   * - Read current into RBL (RBL, RWL and Q at 1.2 V)
     - ss_hot 68.7, tt 97.12, ff_cold 138.7, sf 118.8, fs 76.2 uA
     - ``signoff sim signoff/regfile.toml ports --corner C``
   * - Hold noise margin, worst of 50 samples at fs and 85 C
     - 380.0 mV
     - ``signoff sim signoff/regfile.toml hold --corner fs --at temp=85
       --samples 50``
   * - Idle leakage (VDD and the three bitlines at 1.2 V, both wordlines
       low)
     - tt 69.9 pA, ss_hot 91.5 pA, ff_cold 20.3 pA, sf 33.0 pA,
       fs 7826 pA
     - ``signoff sim signoff/regfile.toml ports --corner C``
   * - Write trip point (WBL level that flips a stored 1, WWL high)
     - ss_hot 395, tt 431, ff_cold 458, sf 564, fs 311 mV
     - same
   * - Wiring capacitance
     - 4.98 fF
     - ``signoff run signoff/regfile.toml`` (pex)

The hold margin is lowest at fs, where the pull-ups are strongest against the
pull-downs. Note that the read current is higher at sf than at fs, so in the
kit's combined models the nMOS is the fast device at the corner named sf (see
R9 of the design review). The write trip point is lowest at fs as well, and
still leaves more than 300 mV between a driven-low WBL and the trip point.

The leakage at fs is more than a hundred times that at tt. It comes from the
off pull-up, because the kit's fs section makes the lvt pMOS much leakier at
L = 0.5 um. The leakage row of the specification is held at tt only, but the
idle-off pMOS of the periphery (R8 of the design review) should be sized with
this corner in view.

Second simulations
------------------

The sign-off judges none of the figures of the ports bench, so the read
current, the idle leakage and the write trip point were each checked once by
a second simulation. The decks are in ``tb/bitcell/`` and load the kit's
combined library through ``$PDK_ROOT`` at 27 C. They are run from the
project's root, because ``write_trip_check.sp`` includes the extracted netlist
that a sign-off leaves in ``build/signoff/regfile/netlists/``.

.. list-table::
   :header-rows: 1
   :widths: 38 22 40

   * - Check
     - Result
     - Command
   * - Read stack alone (two nfet_01v8_lvt 0.84/0.15 in series, RBL and
       both gates at 1.2 V), tt
     - 97.12 uA
     - ``ngspice -b tb/bitcell/read_stack_alone.sp``
   * - One off pull-up and one off pull-down across 1.2 V, tt
     - 63.3 pA
     - ``ngspice -b tb/bitcell/off_pair_alone.sp``
   * - The same pair, fs
     - 7821 pA
     - ``sed '/^\.lib/s/ tt$/ fs/' tb/bitcell/off_pair_alone.sp | ngspice -b``
   * - ``Q`` of the extracted cell 20 ns after WWL rises on a stored 1, tt
     - 0.15 V with WBL at 0.41 V, 1.05 V with WBL at 0.45 V
     - ``ngspice -b tb/bitcell/write_trip_check.sp``

The read stack alone gives the extracted cell's read current at tt to four
digits, because the extraction adds only capacitance to this cell. The off
pair comes close to the cell's leakage at both corners, and the cell adds the
off access and read devices. The write check holds WBL 20 mV on either side of
the trip point that the DC sweep found at tt. The cell is written below it and
keeps its 1 above it, so the transient agrees with the sweep.
