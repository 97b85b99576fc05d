Register file
=============

The register file holds 4 to 16 words of 8 bits, with one write port and one
read port, between the cyclic ADC and the cyclic DAC of the arithmetic cell.
Words are rows of ``regfile_bitcell`` and bits are columns, with no column
multiplexer. So far the bitcell, a 3x3 array and every leaf cell of the
periphery are drawn (see regfile_bitcell, Read path and Write and address
path), and this page holds the rules and the timing figures that the block
is built and characterised to.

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
  for WE, WADDR, WDATA and RADDR as well as the minimum CLK high time, set so
  that no wordline of an unselected word pulses at the rising edge and the
  read bitlines are fully precharged. The pattern bench runs at those limits
  and with inputs that move at the published hold time (Design review, C2,
  row ``short_low_phase``).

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
CLK falls (Read path). The minimum high time is the read's (Read path,
Minimum CLK high time). The write needs more than that: WBL follows CLK by
4.42 ns at ss and 85 C on the extracted cells (Write and address path), so
the high time of a write is left to the pattern bench, and the decode
bench runs with 4 ns in the meantime.

A write and a read of different words in the same cycle are independent. A
read of the word being written in the same cycle returns undefined data.
