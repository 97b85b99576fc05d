Register file
=============

The register file holds 4 to 16 words of 8 bits, with one write port and one
read port, between the cyclic ADC and the cyclic DAC of the arithmetic cell.
Words are rows of ``regfile_bitcell`` and bits are columns, with no column
multiplexer. The tiler in ``src/regfile/block`` builds the block for any
depth from 4 to 16 words from the leaf cells (see regfile_bitcell, Read path
and Write and address path), and this page holds its floorplan, the rules
and the timing figures that it is built and characterised to.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Clock. Inputs are taken at the rising edge
   * - WE
     - input
     - Write enable
   * - WADDR[a-1:0], RADDR[a-1:0]
     - input
     - Write and read address, a = ceil(log2(words))
   * - WDATA[7:0]
     - input
     - Write data
   * - RDATA[7:0]
     - output
     - Read data, valid from the read access time after the rising edge
       until the next rising edge
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Operation
---------

WE, WADDR and RADDR pass through latches that are open while CLK is low and
the late clock tap has fallen, so the decoders settle during the low phase,
and WDATA is taken by rising-edge flops. While CLK is high the wordline gates fire on the latched addresses:
WWL of the write word rises if WE was set, the write drivers hold WBL and WBLB
at full swing, and RWL of the read word rises so that the selected cell
discharges RBL if it holds a 1. RBL is precharged while CLK is low and held by
a weak keeper. A sense inverter and a latch open while CLK is high give RDATA,
which holds through the low phase. Between the rising edge and the read
access time RDATA can move even when the bit read equals the one before,
because the latch opens onto a precharged bitline (Read path), so RDATA must
not be taken as a level in that window.

Floorplan
---------

The array sits in the middle, with rows mirrored about their long edge and
columns about their short edge. Each column has its precharge and sense cells
below the array and its write driver and data flop above it. The read port's
row periphery is on the left and the write port's on the right, drawn as one
half mirrored about the array's right edge. From the array outwards each half
holds, row by row, the wordline driver and the row decoder, a channel of the
predecoded lines, the four predecoders of address bits 1 and 0 in rows 0 to 3
(with the gates of bits 3 and 2 in rows 4 to 7 at 9 words and more), and a
channel of the latched address bits. The address latches hang below row 0 in
a column with the late clock cell at its top, so each half has its own
late clock, and each CKL drives 2 to 5 latches where the decode bench's
drives 7. The clock buffer sits under the read latches.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer and route
   * - WWL, RWL
     - met1 along the rows, by abutment of drivers and bitcells
   * - WBL, WBLB, RBL, SO
     - met2 along the columns, by abutment
   * - Predecoded and latched address lines
     - met3 lines in the two channels of each half, reached from each cell's
       pin by a met2 stub in a band of its own
   * - CK
     - the wordline drivers' met2 strips, carried below the array to the
       precharge and sense met1 lines; a met3 trunk over the RWL drivers up to
       the flops' met1 line; a met4 link under the latch columns from the
       clock buffer to both halves
   * - CKB
     - a met4 link beside the CK link, and a met3 trunk over the RWL drivers to
       the sense and flop met1 lines
   * - VDD, VSS
     - the cells' met1 rails; met3 straps over both driver columns and both
       latch columns with a via stack on every rail; two met4 lines across the
       block that join the straps

A p+ guard ring 0.6 um wide, with licons at a 0.48 um pitch, encloses every
cell with 1 um to spare and is tied to the VSS met4 line on both sides. An odd
depth ends on a VDD rail while the write driver starts on VSS, so the top
periphery is moved up by 0.7 um and WBL and WBLB are carried across the gap.

Pins are on met2 at the block edge.

.. list-table::
   :header-rows: 1

   * - Pins
     - Edge
   * - CLK, RADDR, VDD, VSS
     - left
   * - WE, WADDR
     - right
   * - WDATA[b]
     - top, over column b
   * - RDATA[b]
     - bottom, under column b

``make views`` writes the GDS, the SPICE netlist and the LEF (``views/``) of
the 8-word block. The LEF is a CLASS BLOCK abstract whose obstructions cover
all of li1 and met1 to met4 apart from the pins. ``tests/block.rs`` builds
every depth and holds the bitcell pitch, the periphery against the rows and
columns, cells that do not overlap and lie inside the ring, and the pins at
the edge, agreeing with the schematic's ports.

.. list-table::
   :header-rows: 1

   * - Words
     - Address bits
     - Size (um)
   * - 4
     - 2
     - 130.820 x 49.650
   * - 8
     - 3
     - 132.220 x 63.875
   * - 16
     - 4
     - 140.620 x 89.480

About a quarter of the width is the two latch columns, because the address
latch is 18.65 um long to keep its row pitch.

``regfile_8x8`` is clean in DRC, LVS, extraction with wire resistance and
the LEF check in ``signoff run signoff/regfile.toml``, and the committed LEF
must equal the one just built. ``make depths`` runs DRC, LVS and the LEF
check of every depth from 4 to 16 (``signoff/depths.toml``). All thirteen
were clean when the tiler landed. The sign-off of the 4 and 16-word blocks
is still on the pending list.

``make smoke``, which ``make test`` runs, writes 0xA5 into word 3 of the
8-word schematic at tt while reading word 6, then reads word 3, with CLK
high and low for 10 ns each (``tb/regfile/smoke.sp``). It fails unless
every bit reads back and is stored right. On landing it gave no error and
1.020 ns from CLK to the last RDATA bit. The read path bench on the same
schematic cells at tt gives 1.197 ns; of the 177 ps between them, 87 ps
are in the bitline, where that bench adds 7.2 fF of estimated wire and
junction to each RBL that the block's schematic does not have.

The same deck was run once on the extracted block (wire resistance kept)
at tt, in a copy of the configuration with ngspice's KLU solver, and gave
no error and 2.044 ns from CLK to the last RDATA bit. The read path bench
gives 1.698 ns on the extracted leaf cells at tt, so the drawn block's
clock and wordline wiring cost about 0.35 ns more than that bench's
estimates. The block's read bench puts its read access at 2.6052 ns at ss
and 85 C, against the specification's 4 ns, and at 2.07 to 2.22 ns at the
27 C corners, with CLK low for 7.5 ns (Read path, Read access of the 8x8
block).

Clocking rules
--------------

Both edges of CLK race the address latches against the wordline gates, so the
latches take CK, the clock buffer's tap that drives the wordline gates, and a
late tap CKL from the late clock cell (Write and address path).

* An address latch is open only while both CK and CKL are low. It therefore
  closes with CK (and CKB) at the rising edge, before any wordline gate
  opens, and opens with the late tap at the falling edge, after every
  wordline has closed. An input that changes just after the rising edge, as
  one from a controller flop on the same CLK does, is not taken in the same
  cycle (Design review, C1, row ``late_address_capture``).
* The datasheet and the Liberty give a minimum CLK low time and setup times
  for WE, WADDR, WDATA and RADDR, set so that no wordline of an unselected
  word pulses at the rising edge and the read bitlines are fully
  precharged. The minimum CLK high time is set by the write, because WBL
  must reach the cell before WWL falls, and is not published yet (Timing
  figures). The pattern bench runs at those limits and with inputs that
  move at the published hold time (Design review, C2, row
  ``short_low_phase``).

Timing figures
--------------

These are the figures that the datasheet, the Liberty and the pattern bench
use. Each is a boundary found by bisection on a 10 ps grid with the decode
bench on the extracted leaf cells (Write and address path): at the figure
the bench passes in both input orders at both corners, and 10 ps short of
it, at the corner that sets it, a wordline of another word pulses past a
tenth of VDD or a word is written wrong. The sign-off holds every
figure to that on each run (rows ``published_times_hold`` and
``published_times_are_boundaries``). A hold time counts from the rising edge
of CLK and may be negative (the input may move before the edge), and a setup
time counts before the rising edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 85 C
     - ff, -40 C
     - Published
     - 10 ps short of it, at the corner that sets it
   * - Hold time, every input
     - -210 ps
     - 0 ps
     - 0 ps
     - the next cycle's WE is taken with the old WADDR, and WWL7 pulses to
       1.400 V (order 1)
   * - Setup time of WE
     - 2530 ps
     - 1700 ps
     - 2530 ps
     - WWL7 pulses to 0.141 V (order 0)
   * - Setup time of WADDR
     - 1980 ps
     - 1260 ps
     - 1980 ps
     - WWL3 pulses to 0.124 V (order 1)
   * - Setup time of WDATA
     - 610 ps
     - 210 ps
     - 610 ps
     - word 0 keeps 0 where 1 is written (order 1)
   * - Setup time of RADDR
     - 2060 ps
     - 1190 ps
     - 2060 ps
     - RWL1 pulses to 0.127 V (order 0)
   * - Minimum CLK low time
     - 4790 ps
     - 2800 ps
     - 4790 ps
     - RWL1 pulses to 0.159 V (order 0)

The searches are the command of the bench ``boundaries_search``
(``signoff sim signoff/regfile.toml boundaries_search --corner ss_hot --at
cells_drawn=1 -j 1``, and the same with ``--corner ff_cold``). The figures
above were found with the same command split in two by ``--only`` (hold,
WE and WDATA in one run, WADDR, RADDR and the low time in the other) in a
copy of the configuration, to share the cores. The published figure is the
larger of the two corners (``tb/decode/published.txt``). The minimum low time also covers the read
bitline precharge, which on the extracted read path needs 2.25 ns after
CLK falls (Read path).

These figures do not hold on the drawn block yet. The read bench of the
extracted 8x8 block fails at ss and 85 C with CLK low for 5 ns and every
input 4.4 ns ahead of the edge, because the decode has not settled when CLK
rises. The block's clock and decode are slower than the decode bench's
estimated loads make them. In four cycles at ss and 85 C the block read
right with CLK low for 6.0 ns, but its decode stays out of the read access
only from about 6.6 ns; the read bench runs with 7.5 ns (Read path, The
decode of the block, and Design review, M4). The
minimum low time and the setup times are to be searched again on the block
by the pattern bench.

A read alone needs the high time given in Read path, Minimum CLK high
time. A write needs more, and the block's minimum CLK high time is not
published yet. WBL follows CLK by 4.56 ns at ss and 85 C on the extracted
cells (Write and address path), so the cell is written only while WWL
stays high after CLK falls, for about 1.9 ns at that corner. At ss and
85 C a write on the extracted block fails with CLK high for 2.5 ns. In
that run (CLK low for 7.5 ns, CLK from a ``sky130_fd_sc_hd__clkbuf_8`` and
the other inputs from ``sky130_fd_sc_hd__buf_2`` at 1.2 V, 20 fF on each
RDATA pin), 0x5A written into word 0 and 0xA5 into word 1 both keep their
old contents, and with 3.0 ns both are written and read back right. Our
benches write with CLK high for 4 ns or more, and the high time of a write
is left to the pattern bench.

A write and a read of different words in the same cycle are independent. A
read of the word being written in the same cycle returns undefined data.
