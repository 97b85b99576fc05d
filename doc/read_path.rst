Read path
=========

A read starts at the rising edge of CLK. The clock buffer turns CLK into CKB
and CK, and CK opens the NAND of every RWL driver, so RWL of the row whose
select is high rises. If the selected cell holds a 1, its read stack pulls
RBL down from the precharge level, and the sense inverter, skewed by a wide
PMOS so that it trips early, drives SO high. A clocked inverter passes SO
into a latch that is transparent while CK is high, and an inverter drives
RDATA into 20 fF. If the cell holds a 0, RBL stays high and only the latch
and the driver move. When CLK falls, RWL falls, the latch closes and holds
RDATA through the low phase, and the precharge device pulls RBL back to VDD.
A keeper gated by SO holds an undischarged RBL against leakage.

Every PMOS of these cells is on the read path and uses L = 0.35 um, except
the keeper at L = 1 um. None of them is an idle-off device outside the read
path, so the L = 1 um rule of the design review (R8) does not apply here.

Cells
-----

Each cell is clean in DRC, LVS and extraction on its own, with its own taps,
in ``signoff run signoff/regfile.toml``. The row cells take the bitcell's
row pitch and the column cells its column pitch. Their gates are fed along
poly bars over as many as 8 fingers, so their extraction keeps the wire
resistance (``parasitics = "rc"``). With capacitance alone the extracted
read at ss and 85 C was 0.15 ns faster (1.711 ns in the sign-off of commit
ffe6d48).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Ports
     - Placed
   * - ``regfile_clock_buffer``
     - 12.265 x 2.845
     - CLK, CK, CKB (met2), VDD, VSS
     - once per block
   * - ``regfile_rwl_driver``
     - 8.890 x 2.845
     - SEL (met2), CK (met2, full height), RWL (met1 on the bitcell's RWL
       track at the right edge), VDD, VSS
     - left of each row, mirrored like the rows
   * - ``regfile_precharge``
     - 3.960 x 2.365
     - RBL (met2, full height) and SO (met2, from the bottom edge), CK (met1, full width), VSS at the top
       edge against the array, VDD at the bottom
     - under each column, mirrored like the columns
   * - ``regfile_sense``
     - 3.960 x 8.025
     - RBL and SO (met2, from the top edge), CK and CKB (met1, full width),
       RDATA (met2, at the bottom edge), VDD at the top, VSS at the bottom
     - under each precharge cell

``tests/periphery.rs`` holds the pins to these places. The precharge
cell's SO line stops 0.5 um short of its top edge. It first ran the full
height, and in the tiled block it met the array's WBLB, which comes down on
the same track, so LVS of ``regfile_8x8`` found the sense output shorted to
the write bitline. An earlier stack of these cells had been checked in DRC
alone, which cannot see a short between two nets.

Widths are totals, drawn as the equal fingers given.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W/L (um)
     - Fingers
   * - ``regfile_clock_buffer``
     - first_n, first_p (CLK to CKB)
     - 3.36/0.15, 8.0/0.35
     - 4 x 0.84, 8 x 1.0
   * -
     - second_n, second_p (CKB to CK)
     - 3.36/0.15, 8.0/0.35
     - 4 x 0.84, 8 x 1.0
   * - ``regfile_rwl_driver``
     - gate_n (each of two in series), gate_p (each of two in parallel)
     - 2.52/0.15, 0.84/0.35
     - 3 x 0.84, 1 x 0.84
   * -
     - driver_n, driver_p
     - 0.84/0.15, 4.0/0.35
     - 1 x 0.84, 4 x 1.0
   * - ``regfile_precharge``
     - precharge, keeper
     - 1.26/0.35, 0.42/1.0
     - 1 x 1.26, 1 x 0.42
   * - ``regfile_sense``
     - sense_n, sense_p
     - 0.42/0.15, 2.0/0.35
     - 1 x 0.42, 1 x 2.0
   * -
     - pass_n, pass_p (each device of the clocked inverter)
     - 1.68/0.15, 2.0/0.35
     - 1 x 1.68, 1 x 2.0
   * -
     - hold_n, hold_p (each device of both feedback inverters)
     - 0.42/0.15, 0.42/0.35
     - 1 x 0.42, 1 x 0.42
   * -
     - out_n, out_p
     - 1.68/0.15, 4.0/0.35
     - 4 x 0.42, 4 x 1.0

The stages were sized by logical effort from the FO4 figure below and then
on the schematic read bench. Both stages of the clock buffer are at the
limits of a row cell, because CK carries about 200 fF and CKB about 145 fF.
The NAND has wide series NMOS so that its falling edge, which raises RWL, is
fast. The trials below were runs of the schematic read bench at ss and
85 C with one Default size changed at a time, and they are not kept.
Widening the first stage's PMOS from 4 to 8 um and the second stage's NMOS
from 2.52 to 3.36 um cost 10 ps of access and brought CK down 390 ps earlier
after CLK falls. Widening the precharge device from 0.84 to 1.26 um cost
20 ps more and brought RBL back to 90 % of VDD 220 ps earlier. Both shorten
the low phase that the read needs. A wider clocked-inverter PMOS (3 um) made
the read 60 ps slower, because it loads SO and CKB.

Testbenches
-----------

The benches are in ``tb/readpath`` and are listed in
``signoff/regfile.toml``. Every figure below names the command that made
it, run from the project's root after ``make views``.

.. list-table::
   :header-rows: 1

   * - File
     - What it does
   * - ``fo4.sp``
     - An inverter of 0.42/0.15 N and 0.84/0.35 P driving four copies of
       itself, its input shaped by two such stages and its load followed by
       one more. The clock buffer is there only as the step source, because
       a bench must hold a cell of the library
   * - ``read_path.sp``
     - One clock buffer, 8 RWL drivers, the 8x8 array, 8 precharge and 8
       sense cells, with the loads below. Row 0 holds 0x55, row 1 0xAA and
       rows 2 to 7 0xFF. Rows 1, 0, 0, 1, 1 are read in five cycles of 4 ns
       high and 3 ns low, and each select moves in the middle of the low
       phase. Cycle 0 only sets RDATA, and the other four read every bit as
       1 after 0, 1 after 1, 0 after 1 and 0 after 0
   * - ``readpath.py``
     - Reads the waveforms and prints the figures of the read, worst over the
       8 bits and cycles 1 to 4. A read of the same value as before counts
       in the access only if RDATA dips past half VDD, from the edge to its
       last crossing back. It fails on a missing file or column, a garbled
       row, a crossing that never happens, a cycle with other than one RWL,
       an RBL not back at 90 % of VDD before the next read, an RDATA that
       ends at the wrong level, and a bit not read in all four ways
   * - ``keeper.sp``
     - Two columns of 16 cells with CK held high. In one, word 0 holds 1
       with RWL high and RBL is swept down from VDD, which gives the sense
       trip point and the stack and keeper currents there. In the other,
       word 0 holds 0 with RWL high and words 1 to 15 hold 1 with RWL low,
       and the operating point gives the level that the keeper holds
   * - ``minimum_high.py``
     - Runs ``read_path.sp`` with other high times and bisects for the
       shortest one after which every RDATA bit, in cycles 1 to 4, reaches
       and keeps the right level in the following low phase. It checks 4 ns
       and 0.3 ns first and then takes 8 steps, 14.5 ps apart at the end
   * - ``load_caps.sp``
     - A standalone deck (``cd tb/readpath && ngspice -b load_caps.sp``) for
       the gate capacitance per um and the drain junction of the read
       access device at ss and 85 C

``read_path.sp`` takes the parameter ``cells_drawn``, and a run that does
not set it stops with an error. On schematics it must be 0, and the deck
then adds the RWL and RBL capacitance of the tiles and the drain junctions,
which schematic devices do not have. On extracted cells it must be 1, and
those capacitors are left out because the extraction already holds them.

Loads
-----

The CK load of the cells not drawn yet and the wire between cells are
capacitors in the deck in both cases. Gate capacitance at ss and 85 C is
1.01 fF per um for nfet_01v8_lvt at L = 0.15 and 1.68 fF per um for
pfet_01v8_lvt at L = 0.35, and the read access drain with its extracted
area and perimeter adds 0.30 fF (``load_caps.sp``). Wire is taken at
0.23 fF per um, the RWL of the extracted tile, which carries 0.92 fF on RWL
and 0.55 fF on RBL (``signoff extract signoff/regfile.toml
regfile_bitcell``).

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitor
     - Origin
   * - CK
     - 113 fF
     - The gates of the write and address cells on CK, from their
       schematics: 8 WWL drivers (36 fF), 7 address latches (15 fF) and 8
       data flops (62 fF), with 4.9 fF per um for the PMOS at L = 1 um
   * - CKB
     - 97 fF
     - The same on CKB: the address latches (20 fF), the late clock
       (15 fF) and the data flops (62 fF)
   * - CK
     - 22 fF
     - 96 um of wire: 8 rows of 2.845 um, 8 columns of 3.96 um twice (the
       sense row and the flop row) and 10 um to the address latches
   * - CKB
     - 17 fF
     - 73 um of wire: 8 columns twice and 10 um to the address latches
   * - Each RWL, schematics only
     - 7.4 fF
     - 8 tiles of 0.92 fF
   * - Each RBL, schematics only
     - 7.2 fF
     - 8 tiles of 0.55 fF, 8 read access drains of 0.30 fF and about 0.4 fF
       for the precharge and keeper drains
   * - Each RDATA
     - 20 fF
     - The pin load of the specification

Read budget at ss and 85 C
--------------------------

The FO4 delay of the lvt inverter is 248.8 ps at ss and 85 C (233.1 ps
falling, 264.6 ps rising) from ``signoff sim signoff/regfile.toml fo4
--schematic --corner ss_hot -j 1``, and 189.2 ps at tt and 27 C with
``--corner tt``. The 0.25 ns of the first estimate holds.

The schematic column comes from ``signoff sim signoff/regfile.toml
read_path --schematic --corner ss_hot --at cells_drawn=0 -j 1``, and the
extracted column from the same command without ``--schematic`` and with
``cells_drawn=1``. The row ``read_path_access`` of the sign-off holds the
extracted figure to 4 ns.

.. list-table::
   :header-rows: 1

   * - Stage
     - Gate delays
     - Schematic
     - Extracted
     - Figure of the run
   * - Clock buffer (CLK to CK)
     - 2
     - 650.4 ps
     - 945.6 ps
     - ``clk_ck_ps``
   * - NAND and RWL driver (CK to RWL)
     - 2
     - 256.8 ps
     - 417.4 ps
     - ``ck_rwl_ps``
   * - Read stack and sense inverter (RWL to SO), the bitline time
     - 1 and the bitline
     - 352.3 ps
     - 449.7 ps
     - ``rwl_so_ps``, ``bitline_ps``
   * - Clocked inverter into the latch (SO to LATCH)
     - 1
     - 121.2 ps
     - 175.4 ps
     - ``so_latch_ps``
   * - RDATA driver into 20 fF (LATCH to RDATA)
     - 1
     - 125.6 ps
     - 172.3 ps
     - ``latch_rdata_rise_ps``
   * - Read access of a 1 (CLK to RDATA)
     - 7 and the bitline
     - 1.506 ns
     - 2.160 ns
     - ``access_ns``
   * - Read access of a 0
     - 
     - 0.761 ns
     - 1.073 ns
     - ``access_fall_ns``

Each stage is the worst over bits and cycles, and every column is alike, so
the stages add up to the access. The architecture counted 9 gate delays and
2.4 ns. The drawn path has 7 gates and the bitline, and on extracted cells
it takes 2.16 ns, 1.84 ns inside the limit. The clock buffer and the bitline
take 1.40 ns of it. A read of a 0 only moves the latch, which CKB opens
before CK rises, and RDATA falls 338.0 ps after LATCH.

A 1 read after a 1 is no slower, but RDATA is not steady meanwhile. The
latch opens onto the precharged bitline at the rising edge, so LATCH rises
and RDATA falls to 0 V until the bitline discharges, and RDATA then rises
again with the same timing as a 1 read after a 0. The largest excursion of
RDATA from the level it holds is 1.220 V on extracted cells (``glitch_v``).
RDATA is only specified from the read access time, so this is allowed, but
the datasheet must say so, and a user must not take RDATA as a level
between the rising edge and the read access time.

The slowest edges on the path are CK rising (1062.1 ps from 10 % to 90 %,
extracted) and LATCH rising for a read of a 0 (752.0 ps), through two PMOS
in series. After CLK falls, RWL reaches 50 % in 1.96 ns and every discharged
RBL is back at 90 % of VDD in 2.25 ns (``rwl_fall_ps``, ``precharge_ps``).
The second figure is a floor for the minimum CLK low time, which the pattern
bench is to set.

The same extracted run at the other corners gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access
     - Bitline time
   * - ss, 85 C
     - 2.160 ns
     - 449.7 ps
   * - fs, 27 C
     - 1.808 ns
     - 379.8 ps
   * - sf, 27 C
     - 1.731 ns
     - 325.6 ps
   * - tt, 27 C
     - 1.698 ns
     - 338.3 ps
   * - ff, -40 C
     - 1.329 ns
     - 251.3 ps

These figures are on separate leaf cells with estimated wire between them.
The read bench of the extracted block below measures the same path as drawn,
and this bench is kept as the design record of the stages. Its row
``read_path_access`` stays in the sign-off, because it is the read check that
CI can run.

Read access of the 8x8 block
----------------------------

``tb/regfile/read.sp`` reads the extracted ``regfile_8x8`` with the wire
resistance of the whole block. Every input pin is driven by an inverter of
0.84/0.15 um N and 2/0.35 um P, and CLK by one of 2.52/0.15 um and
6/0.35 um, which sees the clock buffer's 17 fF. Each RDATA pin carries
20 fF. The array starts with 0x55 in the even words and 0xAA in the odd ones
(``.ic``), and the data flops and sense latches start from the other value
of their first cycle. CLK is high for 5.5 ns, enough for a write at ss and
85 C, and low for 7.5 ns, and each input moves 0.5 ns after the falling edge
ahead of its cycle. The low time is longer than the published 4.79 ns
because the block's decode needs more at ss and 85 C (below, and Design
review, M4).

Cycle 0 only sets RDATA. Cycles 1 to 16 read each word twice, first after a
word of the other data and then after itself. Meanwhile the write port,
which writes in every cycle, always to the word four away from the one read,
puts the inverse into each word once it has been read twice. Cycles 17 to 32
then read each word twice more. Every bit of every word is thus read as 0
and as 1, and each of those after both values, which takes four reads of
every word and 33 cycles. ``tb/regfile/read.py`` holds the cycle list, and
``tb/regfile/read_deck.py`` writes the deck from it, and the bitline deck
from its first two cycles (Bitline row).

The post script fails the run on an RDATA bit at the wrong level at the end
of a cycle, an RWL other than the word read, and an SO that never rises for
a 1. It prints ``access_ns``, from CLK at half VDD to the last crossing of
half VDD by RDATA into the value read, worst over bits, words and data (a
read of the value already on RDATA counts only where RDATA dips past half
VDD), and ``bitline_ps``, from the read word's RWL at half VDD to SO at half
VDD, worst over the reads of a 1.

Each run uses KLU and a 75 ps maximum step. With a 2 ns step the RDATA edges
got points 230 ps apart, and the smoke run's read on the extracted block at
ss and 85 C came out 2.651 ns against 2.571 ns with 50 ps. Cycles 0 and 1 of
the read deck at ``ss_hot`` (CLK low for 7 ns, ``ngspice -b`` on copies of
a run folder's deck and netlist, not kept) gave these against the step:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Read access
     - Bitline time
     - Time points
   * - 50 ps
     - 2.5767 ns
     - 490.3 ps
     - 412
   * - 75 ps
     - 2.5818 ns (+0.20 %)
     - 489.8 ps (-0.10 %)
     - 288
   * - 100 ps
     - 2.5913 ns (+0.57 %)
     - 496.7 ps (+1.3 %)
     - 226
   * - 200 ps
     - 2.6226 ns (+1.8 %)
     - 503.1 ps (+2.6 %)
     - 144

The benches take 75 ps, which moves neither figure by 1 % and saves 30 % of
the time points.

``read_access`` (at most 4 ns at ``ss_hot``) and the stretch row
``read_access_every_corner`` are met on the extracted block. The figures are
those of the whole sign-off, ``signoff run signoff/regfile_block.toml -j 6``
on a clean clone of commit 294e6da, pinned to six cores, with CI's run on
the other two. It ended ``SIGNOFF OPEN`` (exit 0) after 2 h 50 min, with
only the pattern rows and the empty guard ring's LVS open. In every cycle
the decode had settled: at ``ss_hot`` the read word's RWL rose 1.717 to
1.746 ns after CLK, and no other RWL passed half VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access
     - Bitline time
     - Slowest read
     - Run time
   * - ss, 85 C
     - 2.6052 ns
     - 492.2 ps
     - word 7, bit 7, reading 1 (cycle 15)
     - 2 h 31 min
   * - sf, 27 C
     - 2.0878 ns
     - 360.8 ps
     - word 7, bit 0, reading 1 (cycle 30)
     - 2 h 35 min
   * - tt, 27 C
     - 2.0696 ns
     - 379.4 ps
     - word 7, bit 0, reading 1 (cycle 30)
     - 2 h 30 min
   * - ff, -40 C
     - 1.6402 ns
     - 289.8 ps
     - word 7, bit 0, reading 1 (cycle 30)
     - 2 h 40 min
   * - fs, 27 C
     - 2.2201 ns
     - 424.1 ps
     - word 7, bit 0, reading 1 (cycle 30)
     - 2 h 31 min

With CLK low for 5 ns the first runs gave 2.567 ns at sf, 2.359 ns at fs and
2.138 ns at tt: part of each was the decode, which had not settled when CK
rose (in their slowest cycles the read word's RWL rose 0.512, 0.187 and
0.105 ns later than in their fastest). With the decode out of the way sf is
again within 20 ps of tt, as on
the leaf cells (1.731 and 1.698 ns). The block is still 0.36 to 0.41 ns
slower than the leaf cells with estimated wire at tt, sf and fs. At ss and
85 C the block reads 0.45 ns slower than the leaf cells (2.6052 against
2.1579 ns in CI's run of commit 32f407a), and 0.36 ns of that is before RWL
rises (1.72 ns after CLK on the block, 1.36 ns on the leaf cells).

The decode of the block
~~~~~~~~~~~~~~~~~~~~~~~

The first run at ss and 85 C, with CLK low for 5 ns (above the published
4.79 ns) and a 50 ps step, failed: in 21 of the 32 measured cycles the
decode had not settled when CLK rose, another word's RWL pulsed past half
VDD in 19 of them, and 68 of the 256 bit reads returned 1 where the word
held 0. Every cycle whose address moves RADDR[0] from 0 to 1 kept the old
word's RWL above half VDD until 2.9 to 3.0 ns after CLK and raised the new
one only 3.17 to 3.22 ns after CLK, against 1.72 ns in a settled cycle.

Two probe runs at ``ss_hot`` saved every node (``ngspice -b`` on copies of
run folders' decks, not kept): cycles 0 and 1 of the block's read deck with
CLK low for 10 ns, where the address moves from 7 to 0, and the decode
bench on extracted leaf cells in order 0 with its own 7 ns, where it moves
from 5 to 2. Times are from CLK at half VDD at the block's pin (the bench's
CLK source on the decode bench), falling unless marked.

.. list-table::
   :header-rows: 1

   * - Node (block / decode bench)
     - Block
     - Decode bench
   * - CKB rises
     - 0.52 ns
     - 0.38 ns
   * - CK
     - 1.40 ns
     - 1.03 ns
   * - RCKL / CKL, the late tap
     - 2.44 ns
     - 2.29 ns
   * - Address latch node X
     - 3.00 ns
     - 2.97 ns
   * - Latched address, slowest bit (RA2 / R2)
     - 5.24 ns
     - 4.78 ns
   * - Old word's RSEL
     - 6.29 ns
     - 5.70 ns
   * - RSEL of a word passed through (RSEL3 / RSEL1), back below half VDD
     - 6.66 ns
     - 5.99 ns
   * - New word's RSEL rises
     - 7.08 ns
     - 7.00 ns
   * - CK rises, after CLK rises
     - 1.28 ns
     - 0.93 ns

Every stage of the block's clock and decode is 0.1 to 0.7 ns later than on
the decode bench, whose loads are estimates, and its CK rises 0.35 ns later,
which gives part of that back. The slowest address change of the failed run
is RADDR[0] rising, with the new RSEL at about 7.8 ns after CLK falls.

Cycles 0 to 3 of the read deck at ``ss_hot`` (7 to 0, 0 to 0 and 0 to 1),
run with ``ngspice -b`` on copies of the whole sign-off's read run folder
with CLK low for 6.0 and 6.5 ns, read every bit right, and no other word's
RWL passed a tenth of VDD. In the 0 to 1 cycle the new RWL rose 2.15 ns
after CLK with 6.0 ns and 1.79 ns with 6.5 ns, against 1.72 ns once the
decode has settled. The block's decode thus stays out of the read access
only from about 6.6 ns of CLK low at ss and 85 C, and below that it slows
the read. These few cycles are no boundary search. The read bench runs with
7.5 ns, so the new word's RSEL is up about 1 ns before CK rises and the read
access is the read path's alone. The published minimum low time stays as
the decode bench found it until the pattern bench (``short_low_phase``)
searches it on the block (Design review, M4).

Bitline row
-----------

``tb/regfile/bitline.sp`` is cycles 0 and 1 of the read deck, ending with
the high phase of cycle 1: word 0 (0x55) read after word 7 (0xAA), with
every RDATA bit changing and the write port writing word 4. The same post
script reads it (``read.py --cycles 2``). It takes about 10 minutes of one
core at ``ss_hot``, so it runs in CI, where the read bench cannot. Across the
32 measured cycles of a read run, the worst bitline time of each word and bit
lies within 2 ps (tt and fs runs at CLK low 5 ns), so one read of one word
stands for all.

The row ``bitline_time`` holds ``bitline.bitline_ps`` at ``ss_hot`` to
538.8 ps. It began as our own row and is now part of the locked
specification. Its limit is the first figure plus 10 %: 489.8 ps in
``signoff sim signoff/regfile.toml bitline --corner ss_hot -j 1`` on
2026-12-21, with the deck of commit 294e6da, and the same in CI's run of
that commit. The read bench's worst over its 32 reads at ``ss_hot`` in the
whole sign-off, 492.2 ps (word 7, bit 7, cycle 15), is 0.5 % above it, and
its cycle 1 is the bitline bench's read.

Read-stack faults
-----------------

Each fault is a patch under ``tests/faults`` that the sign-off applies to a
copy of the project before it builds the views again.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
     - Bitline time at ``ss_hot``
     - Read access at ``ss_hot``
   * - none
     - 
     - 
     - 489.8 ps
     - 2.5819 ns
   * - ``read_stack_min_width_driver``
     - read driver (gate Q) at 0.42 um in layout and schematic
     - ``bitline_time`` (538.8 ps)
     - 677.9 ps (+38 %)
     - 2.7849 ns
   * - ``read_stack_min_width_access``
     - read access device (gate RWL) at 0.42 um in layout and schematic
     - ``bitline_time`` (538.8 ps)
     - 603.0 ps (+23 %)
     - 2.6908 ns
   * - ``read_stack_layout_only``
     - read driver at 0.42 um in the layout alone
     - LVS of the bitcell and the block
     - 
     - 

The figures are the bitline bench's at ``ss_hot`` (``signoff sim
signoff/regfile.toml bitline --corner ss_hot -j 1`` in patched copies of the
project, each built with ``make views``, on 2026-12-21). The sign-off's own
fault runs gave the same bitline times to 0.1 ps (602.9 and 677.9 ps, both
over 538.8 ps) in the clean-clone CI run of commit 294e6da, which caught all
three faults, and the whole sign-off of the same commit caught them again
(603.1 and 677.9 ps, and LVS). As R2 of the design
review expected, the narrow access device slows the bitline less than the
narrow driver, because it also takes drain capacitance off RBL.

The read stack is one diffusion strip, and the tile has no room to narrow
one device to the rules. Where the narrow device starts, the wide part of
the strip ends 195 nm past its gate instead of the 250 nm of poly.7, which
neither DRC deck of the sign-off flags. Both width patches are clean in DRC
and LVS of the bitcell and the block, so only the bitline row can catch
them.

Neither shrink can push ``read_access`` past 4 ns on this design, which is
why no fault entry names that row (Design review, R2). The worst shrink adds
0.20 ns to the read access of the same read (2.7849 against 2.5819 ns), and
the block's read access over all 32 reads is within a few ps of that read's
(Read access of the 8x8 block). To reach 4 ns the bitline alone would have
to slow by another 1.2 ns, more than six times what halving the driver's
width costs (188 ps). Shrinking both devices was not simulated on the block;
in the first simulation of the architecture it roughly doubled the slowdown
of one (RWL to RBL at 0.6 V from 170 ps to 245 to 252 ps with one device at
0.42 um and 323 ps with both; doorport-tiler architecture, Read access
budget), which would leave the read near 3 ns.

Hand check of the bitline time
------------------------------

RBL carries 8.15 fF of wire in the extracted block (``python3
tb/regfile/net_load.py cells.spice rbl0`` on the netlist of a ``signoff sim``
run of the smoke bench at ``ss_hot``) and 7.76 fF of devices: 4.34 fF for
the eight read access drains with their RWL overlap, 0.48 fF for the
precharge device, 0.36 fF for the keeper's drain and 2.54 fF for the sense
inverter's gates. The junctions and the NMOS gate come from the kit's ss
parameters at 85 C, averaged from 1.2 V down to the sense inverter's trip
point of 0.752 V. The PMOS gate sits near its threshold over that swing,
so its 2.03 fF was taken from the charge that an ngspice run (not kept) of
the same devices needed (7.74 fF for all of them, against 7.76 fF from the
parameters). One cell's 68.7 uA (Bitcell) then discharges 15.9 fF by 0.448 V in 104 ps, and
SO, with 10.5 fF on it, needs about 180 ps more to reach half VDD by logical
effort. RWL is also still rising when the figure starts, at half VDD, and
takes about 100 ps more to open the access device fully (half its 195 ps
rise, Read budget). The hand figure is 380 ps, against 489.8 ps from the
bitline bench at ``ss_hot`` (Bitline row) and 449.7 ps on the leaf cells. A
bitline time off by a factor of 2 would fall outside it.

Keeper
------

The keeper must lose clearly to the read stack and still hold RBL when the
clock stops high. Both figures come from ``keeper.sp`` on extracted cells,
with 16 cells on each bitline as in the 16-word block, and each has its own
row in the sign-off at every corner: ``keeper_against_stack`` (at least 5)
at the corner's own temperature, and ``keeper_hold`` (at least 200 mV) at
85 C. The table comes from ``signoff sim signoff/regfile.toml keeper
--corner C -j 1``, which runs both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stack over keeper
     - Hold margin at 85 C
   * - fs
     - 10.57
     - 345.3 mV
   * - ss
     - 12.98
     - 447.3 mV
   * - tt
     - 14.02
     - 455.3 mV
   * - ff
     - 15.24
     - 465.1 mV
   * - sf
     - 23.23
     - 568.5 mV

fs is the worst corner for both, because its nMOS is the slow device (Design
review, R9). The read stack is weakest there against a strong keeper, and
the sense inverter's trip point sits highest (0.855 V at 85 C). At ss and 85 C, for example,
the sense inverter trips at 0.753 V on RBL, where the read stack sinks
64.5 uA and the keeper, with its gate held at 0 V, sources 4.97 uA. With its
gate on SO, which is also at the trip point, it sources only 0.07 uA. A read
stack at minimum width, 26 uA in the architecture's first estimate, would
still win by about 5 to 1 there.

With CLK stopped high at ff and 85 C, the selected cell holding 0 and 15
cells holding 1 with RWL low, RBL settles at 1.1999 V against a trip point
of 0.735 V. The bitline then leaks 2.19 nA, against 8.15 uA that the keeper
can give, so leakage hardly moves RBL at any corner, and the margin is set
by the trip point.

In schematic trials of the read bench with the keeper changed, one of
L = 2 um slowed the bitline by 27 ps at ss and 85 C, because its gate loads
SO more than its current slows RBL, and one of L = 0.5 um gained 7 ps at
twice the current. We kept L = 1 um.

Minimum CLK high time
---------------------

The read needs CLK high for at least 1.225 ns at ss and 85 C on the
extracted cells, with a resolution of 14.5 ps, from ``signoff sim
signoff/regfile.toml min_high --corner ss_hot --at cells_drawn=1 -j 1``
(10 transients). On the schematics it is 0.849 ns (``--schematic --at
cells_drawn=0``). High times are measured between the 50 % points of CLK,
with a 3 ns low phase. This is the read's share of the block's minimum CLK
high time, and a write needs longer (Register file, Timing figures).

A bit holds if RDATA reaches the band within 10 % of VDD of its rail before
CLK rises again and stays there. RDATA may still be moving when CLK falls,
because the latch closes on CK, which falls two inverters after CLK. The
limit is therefore shorter than the read access, and RDATA is valid only from the
read access time, as the datasheet states. The search assumes that a read
that holds at one high time holds at every longer one, and the 10 runs
agree with that.

Hand check
----------

The RDATA driver is 4 times the FO4 inverter in N (1.68 um) and 4.76 times in
P (4.0 um). The FO4 inverter's input is 1.83 fF, so 20 fF is an electrical
effort of 2.73 for the falling edge and 2.29 for the rising one. Taking the
parasitic delay of an inverter as one unit, FO4 is 5 units, so one unit is
46.6 ps falling and 52.9 ps rising at ss and 85 C. The hand delays are then
46.6 x 3.73 = 174 ps falling and 52.9 x 3.29 = 174 ps rising. The schematic
read bench gives 216.2 ps and 125.6 ps from LATCH to RDATA, whose average,
171 ps, is within 2 % of the hand figure. The two edges differ because of
their inputs. LATCH falls through the wide clocked-inverter NMOS in 127.0 ps
(10 % to 90 %) and rises through two series PMOS in 534.2 ps, much slower
than the edges of an FO4 chain.

Open points
-----------

* The read's minimum high time comes from the leaf cells with the CK and
  CKB loads of the write and address cells taken from their schematics and
  the wire between cells estimated, so it must be taken again on the
  extracted block. The read access and the bitline time have been (Read
  access of the 8x8 block, Bitline row).
* Each inverter of the clock buffer and the RWL driver takes its gate from
  one poly contact at the end of a bar over all fingers. Wire resistance in
  the four cells, those bars among it, costs about 0.15 ns at ss and 85 C
  (Cells). A contact at both ends of a bar, or a met1 strap along it, would
  win part of that back.
* CK rises slowly, with the clock buffer at the limits of a row cell. A
  lighter clock tree (for example, a local buffer for the data flops) would
  speed up the whole path.
* RWL falls 1.96 ns after CLK on extracted cells at ss and 85 C. The
  address latches open later than that on the late clock tap, and the
  decode bench holds the margin (Write and address path).
