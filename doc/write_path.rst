Write and address path
======================

WE, WADDR and RADDR each go into an address latch that is open only while
both CK and a late clock tap CKL are low. CK is the clock buffer's second
tap, the one that opens every wordline gate. At the rising edge of CLK the
latch's nmos path shuts as CKB falls and its pmos path as CK rises, so the
latch is closed before CK has opened any wordline gate. At the falling edge
the latch waits for CKL, which falls a set delay after CKB rises, by which
time every wordline has closed. The late clock cell makes CKL as the NAND
of CKB and a delayed copy of CKB, so CKL rises as soon as CKB falls and does
not lengthen the high phase that the read needs.

The latch is a transmission gate from the pin into X, each side two devices
in series, with the early clock next to X, and a clocked feedback inverter
that holds X while either clock is high. A clocked inverter with three PMOS
in series, all 1 um long, was drawn first. In a standalone schematic run of
the latch at ss and 85 C (a scratch deck, not kept), X rose 2.9 ns after D
fell with that stage and 0.4 ns with the transmission gate, whose PMOS are
on while CLK is low and may be short. QB is the inverse of X and Q the
inverse of QB.

The predecoders are AND3 gates of two address bits and a third input, which is the latched WE on the write port and VDD
on the read port, so a write line is high only for a write. The row
decoders are AND2 gates of a predecoded line of bits 1 and 0 and a line of
bit 2, and their SEL goes to the wordline driver, a NAND of SEL and CK and
an inverter. WDATA goes into a rising-edge master-slave flop, and the write
driver holds WBL and WBLB at full swing from its Q. The decode settles in
the low phase, and the wordlines fire in the high phase.

Every PMOS of these cells that is off while CLK is low, for any input,
uses L = 1 um (R8 of the design review). This includes every PMOS whose gate
follows the data. The PMOS that are on while CLK is low may be shorter where
speed needs it: the PMOS of the latch's transmission gate (0.35 um), the CK
device of the WWL driver's NAND (0.35 um, so that WWL closes quickly), the
delay device of the late clock (0.55 um, which sets the delay) and the CKLB
inverter's PMOS (0.35 um). ``tests/periphery.rs`` holds
every cell to this rule from its schematic.

Cells
-----

Each cell is clean in DRC, LVS and extraction on its own, with its own
taps, in ``signoff run signoff/regfile.toml``. Unlike the read-path cells,
these are extracted with wire capacitance alone (``parasitics = "c"``),
because they have at most two fingers a device and the decode bench runs
about 35 times a sign-off. On an earlier version of the latch, one decode
run at ss and 85 C took 78 s with wire resistance and 36 s without, and its
margins moved by 2 ps at the rising edge and 61 ps at the falling edge,
smaller without (runs of the decode bench in a copy of the configuration,
not kept).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Ports
     - Placed
   * - ``regfile_late_clock``
     - 18.650 x 2.845
     - CKB, CKL, CKLB (met2, full height, on the latch's lines), VDD, VSS
     - at the end of the latch column
   * - ``regfile_address_latch``
     - 18.650 x 2.845
     - CK, CKB, CKL, CKLB (met2, full height), D, Q, QB (met2), VDD, VSS
     - 7, in one column of rows
   * - ``regfile_predecoder``
     - 6.595 x 2.845
     - A, B, C, Y (met2), VDD, VSS
     - 4 for each port
   * - ``regfile_row_decoder``
     - 5.315 x 2.845
     - A, B, SEL (met2), VDD, VSS
     - beside each wordline driver, both ports
   * - ``regfile_wwl_driver``
     - 10.730 x 2.845
     - SEL (met2), CK (met2, full height), WWL (met1 on the bitcell's WWL
       track at the right edge), VDD, VSS
     - right of each row, mirrored, so that its right edge meets the
       bitcell's left edge as the RWL driver's does
   * - ``regfile_data_flop``
     - 3.960 x 14.735
     - D (met2, at the top edge), Q (met2, at the bottom edge), CK, CKB
       (met1, full width), VDD at the bottom, VSS at the top
     - above each write driver
   * - ``regfile_write_driver``
     - 3.960 x 6.110
     - D (met2, at the top edge), WBL, WBLB (met2, from the bottom edge on
       the bitcell's lines), VSS at the bottom, VDD at the top
     - above the top row of each column

The data flop is tall because a 3.96 um row holds only two contacted PMOS
gates 1 um long, and the flop has eleven, so it is drawn as six rows. The
address latch carries a second pair of taps between its output inverters
for the latch-up rule of Magic's full rules. The late clock is as wide as
the latch, so that its CKB, CKL and CKLB lines continue the latch column's.

Widths are totals, and the cells split them into equal fingers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W/L (um)
   * - ``regfile_late_clock``
     - delay_n, delay_p (CKB to DELAY)
     - 0.84/0.15, 0.84/1.0
   * -
     - delayed_n, delayed_p (DELAY to DELAYED)
     - 0.84/0.15, 0.42/0.55
   * -
     - ckl_n (each of two in series), ckl_p (each of two in parallel)
     - 1.68/0.15, 1.68/1.0
   * -
     - cklb_n, cklb_p (CKL to CKLB)
     - 0.84/0.15, 1.68/0.35
   * - ``regfile_address_latch``
     - input_n, input_p (each of two in series, on either side of the
       transmission gate)
     - 0.84/0.15, 1.0/0.35
   * -
     - hold_n, hold_p (feedback)
     - 0.42/0.15, 0.42/1.0
   * -
     - out_n, out_p (QB and Q inverters)
     - 0.84/0.15, 3.0/1.0
   * - ``regfile_predecoder``
     - gate_n (three in series), gate_p (three in parallel)
     - 1.26/0.15, 0.84/1.0
   * -
     - out_n, out_p
     - 0.84/0.15, 1.0/1.0
   * - ``regfile_row_decoder``
     - gate_n (two in series), gate_p (two in parallel)
     - 0.84/0.15, 0.84/1.0
   * -
     - out_n, out_p
     - 0.84/0.15, 1.0/1.0
   * - ``regfile_wwl_driver``
     - gate_n (two in series), gate_p_clock, gate_p_select
     - 1.68/0.15, 1.68/0.35, 0.84/1.0
   * -
     - driver_n, driver_p
     - 0.84/0.15, 4.0/1.0
   * - ``regfile_data_flop``
     - pass_n, pass_p (clocked inverters)
     - 0.42/0.15, 1.0/1.0
   * -
     - inv_n, inv_p (the inverter of each latch)
     - 0.42/0.15, 0.84/1.0
   * -
     - hold_n, hold_p (clocked feedback)
     - 0.42/0.15, 0.42/1.0
   * -
     - out_n, out_p
     - 0.84/0.15, 1.68/1.0
   * - ``regfile_write_driver``
     - input_n, input_p
     - 0.84/0.15, 1.68/1.0
   * -
     - driver_n, driver_p (each bitline)
     - 1.68/0.15, 1.68/1.0

Testbenches
-----------

The benches are in ``tb/decode`` and are listed in ``signoff/regfile.toml``.
Every figure below names the command that made it, run from the project's
root after ``make views``.

.. list-table::
   :header-rows: 1

   * - File
     - What it does
   * - ``decode.sp``
     - The decode path of both ports for the 8 rows and one bit column: the
       clock buffer, the late clock, 7 address latches, 4 predecoders and 8
       row decoders for each port, the 8 RWL and 8 WWL drivers, the column's
       8 bitcells, data flop, write driver, precharge and sense cells, with
       the loads below. Two cycles take values A (WE 1, WADDR 0, WDATA 1,
       RADDR 5) and B (WE 0, WADDR 7, WDATA 0, RADDR 2), in the order A then
       B, or B then A with ``order = 1``, so every address bit moves both
       ways. Word 5 holds 1 and the others 0 at the start. CLK is high for
       4 ns and low for 7 ns, and each input group moves at its own time
   * - ``decode.py``
     - Reads the waveforms and prints the margin at each edge, worst over
       the two cycles, with the times that make it up, and the count of
       faults: an unselected wordline above a tenth of VDD in a cycle, a
       selected one short of nine tenths, RDATA at the wrong level just
       before the next rising edge, and a word that ends with the wrong
       bit. It fails on a missing file or column, a garbled row, a cycle
       with no wordline gate opening, a late clock tap that never moves and
       a wordline that stays high through the low phase
   * - ``boundaries.py``
     - ``search`` bisects, on a 10 ps grid, for the least hold time, setup
       time of each input and CLK low time that pass in both orders, the
       inputs that are not searched moving 0.2 ns after CLK falls. It checks
       both ends of the range first. ``check`` runs the figures of
       ``published.txt`` in both orders, and 10 ps short of each figure at
       the corner that sets it, one order after the other until one fails,
       and prints ``published_errors`` (faults at the figures) and
       ``early_passes`` (figures that still pass 10 ps short)
   * - ``published.txt``
     - The published times with the corner that sets each, written from
       the search runs named in it

The margins are taken at half VDD. At the rising edge the latch is closed
once both its input paths are off: the nmos path with the first of CKB and
CKLB to fall, the pmos path with the first of CK and CKL to rise. The first
wordline gate to open is the first NAND output of the 16 drivers to fall.
At the falling edge the latch opens as soon as either path conducts, that is
once CKB and CKLB have both risen or CK and CKL have both fallen, and the
last wordline to close is the last RWL or WWL that was high to fall.

``decode.sp`` takes ``cells_drawn`` like ``read_path.sp``: 0 on schematics,
where the deck adds the wire of the tiles, and 1 on extracted cells.

Loads
-----

The other 7 columns and the wire between cells are capacitors in the deck,
from the gate capacitance per um of Read path, Loads, and 4.9 fF per um for
the PMOS at L = 1 um.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitor
     - Origin
   * - CK
     - 86 fF
     - the flop, precharge and sense cells of the other 7 columns, 12.3 fF
       a column
   * - CKB
     - 81 fF
     - the same cells, 11.6 fF a column
   * - CK, CKB
     - 22 fF, 17 fF
     - wire, as in Read path
   * - CKL, CKLB
     - 5 fF each
     - wire down the 7 latches
   * - Each predecoded line
     - 5 fF
     - wire down the 8 rows
   * - Each RWL and WWL
     - 12.6 fF, plus 0.92 fF on schematics
     - the 7 other bits of the word (0.84 um of gate and 0.92 fF of tile
       wire each), and the drawn tile's own wire
   * - WBL, WBLB, RBL, schematics only
     - 5 fF, 5 fF, 7.2 fF
     - the tiles' wire and the junctions that schematic devices leave out

Edge margins
------------

The decode bench at its own timing, both orders of the inputs passing, gives
the margins below. The schematic column comes from ``signoff sim
signoff/regfile.toml decode --schematic --corner ss_hot --at cells_drawn=0
-j 1`` (and ``--corner ff_cold``). The extracted columns come from the
sign-off's decode runs in the KLU comparison of Run and time budget, in
input order 1, which gives the smaller margins at both corners (order 0 gave
271.9 and 376.8 ps at ss and 85 C, 141.5 and 99.9 ps at ff and -40 C). The
rows ``decode_rise_margin`` and ``decode_fall_margin`` run both orders and
hold both margins at 50 ps or more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, ss 85 C
     - Schematic, ff -40 C
     - Extracted, ss 85 C
     - Extracted, ff -40 C
   * - Rising margin (``rise_margin_ps``)
     - 151.7 ps
     - 76.2 ps
     - 270.3 ps
     - 140.4 ps
   * - CLK to latch closed (``clk_latch_closed_ps``)
     - 632.4 ps
     - 424.0 ps
     - 913.4 ps
     - 604.4 ps
   * - CLK to first gate open (``clk_gate_open_ps``)
     - 784.0 ps
     - 500.2 ps
     - 1183.7 ps
     - 744.9 ps
   * - Falling margin (``fall_margin_ps``)
     - 435.7 ps
     - 172.5 ps
     - 372.5 ps
     - 97.7 ps
   * - CLK to last wordline closed (``clk_wordline_closed_ps``)
     - 1331.0 ps
     - 841.8 ps
     - 1906.8 ps
     - 1204.3 ps
   * - CLK to latch open (``clk_latch_open_ps``)
     - 1766.8 ps
     - 1014.3 ps
     - 2279.3 ps
     - 1301.9 ps
   * - CLK to WBL (``clk_wbl_ps``)
     - 3227.5 ps
     - 2013.1 ps
     - 4560.1 ps
     - 2755.6 ps

At the rising edge the latch is closed when CK crosses half VDD, 0.63 ns
(schematic) to 0.92 ns (extracted) after CLK at ss and 85 C, and the first
NAND output of a wordline driver falls one gate later. At the falling edge
the late tap opens the latch 0.38 to 0.44 ns after the last wordline has
fallen at ss and 85 C, and 0.10 to 0.17 ns after it at ff and -40 C, where
the margin is smallest. With CLK high for only 1.3 ns, near the read's
minimum, a copy of the deck with that high time (not kept) still gave a
falling margin of 201 ps on the extracted cells at ss and 85 C, because CKL
rises and CKLB falls within that time.

Hand check of the rising margin at ss and 85 C: the first gate to open is
the RWL driver's NAND, whose output falls through two 2.52 um NMOS in
series, three times the pull-down of the FO4 inverter (0.42 um). It drives
the driver's 0.84 um NMOS and 4.0 um PMOS, 7.6 fF with the gate capacitance
of Read path, Loads, or 4.1 FO4 inputs of 1.83 fF. FO4 falls in 233.1 ps, 5
units of 46.6 ps (Read path), so the effort delay is 46.6 x 4.1 / 3 = 64 ps,
and the NAND's parasitic delay is 1.1 units at its output alone (its drain
area over its drive, against the inverter's) and 2 units with the inner node
as logical effort counts it, 52 to 93 ps. The hand figure, 116 to 157 ps
from CK at half VDD, holds the schematic margin, 151.7 ps. A margin off by
a factor of 2 (76 or 303 ps) or taken at the wrong edge (435.7 ps at the
falling one) would fall outside it.

The write path is slow. The data flop's clocked inverters and output stages
have 1 um PMOS, and WBL follows CLK by 3.23 ns on the schematics and 4.56 ns
extracted at ss and 85 C (``clk_wbl_ps``), later than the 4 ns high phase of
the bench. The bench's write still lands, because WWL stays high until
1.9 ns after CLK falls. Since the decode bench starts the flop from the
other value of its first cycle, both cycles move WBL, and the figure is the
slower of the two (it was 4.42 ns when the operating point chose the
flop's state). The high time that a write needs is therefore left to the pattern
bench, and the flop is the first thing to speed up.

Input times
-----------

The hold, setup and minimum low times that the block publishes are in
Register file, Timing figures, with the runs that found them. Each search
holds the inputs that it does not search 0.2 ns after CLK falls, with CLK
high for 4 ns and low for 7 ns. The setup times are set by the decode of
the new address: 10 ps short of each, the transient code on the predecoded
lines opens an unselected wordline gate for a moment, and that wordline
rises past a tenth of VDD. The hold time is set by the latch closing on CK
at ff and -40 C, where CK is earliest against the inputs. Running the decode
bench's search on the schematics as well gave figures within 300 ps of the
extracted ones at ss and 85 C, but on a deck with less CK load than the one
kept, so they are not given.

Open points
-----------

* The write path needs a longer high phase than the read (``clk_wbl_ps``).
  A flop built from transmission gates, whose clock PMOS may be short, and
  wider PMOS in the write driver are the candidates.
* The minimum low time at ss and 85 C, 4.79 ns, is set by the decode after
  the late tap (2.29 ns after CLK falls), through the latch, a predecoder
  and a row decoder whose PMOS are 1 um long. Its floor from the late tap
  and the read precharge is about 2.3 ns.
* The decode bench has one bit column and estimated wire. The figures must
  be taken again on the extracted 8x8 block, and the pattern bench is to run
  at them (rows ``late_address_capture`` and ``short_low_phase``). On the
  block every stage of the clock and decode is 0.1 to 0.7 ns later, and the
  read decode stays out of the read access only from about 6.6 ns of CLK low
  at ss and 85 C (Read path, The decode of the block; Design review, M4).
