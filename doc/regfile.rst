Register file
=============

The register file holds 4 to 16 words of 8 bits, with one write port and one
read port, between the cyclic ADC and the cyclic DAC of the arithmetic cell.
Words are rows of ``regfile_bitcell`` and bits are columns, with no column
multiplexer. So far the bitcell, a 3x3 array and the leaf cells of the read
path are drawn (see regfile_bitcell and Read path), and this page holds the
rules that the rest of the periphery must be built to.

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

WE, WADDR and RADDR pass through latches that are open while CLK is low, so
the decoders settle during the low phase, and WDATA is taken by rising-edge
flops. While CLK is high the wordline gates fire on the latched addresses:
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
latches take the clock from two taps of the clock buffer.

* An address latch is open only while both the early tap (the one that drives
  the wordline gates) and the late tap are low. It therefore closes with the
  early tap at the rising edge, before any wordline gate opens, and opens with
  the late tap at the falling edge, after every wordline gate has closed. An
  input that changes just after the rising edge, as one from a controller
  flop on the same CLK does, is not taken in the same cycle (Design review,
  C1, row ``late_address_capture``).
* The datasheet and the Liberty give a minimum CLK low time and setup times
  for WE, WADDR and RADDR as well as the minimum CLK high time. The high time
  that the read needs on the extracted leaf cells is given in Read path,
  Minimum CLK high time. They are set
  so that no wordline of an unselected word pulses at the rising edge and the
  read bitlines are fully precharged. The pattern bench runs at those limits
  and with inputs that move at the published hold time (Design review, C2,
  row ``short_low_phase``).

A write and a read of different words in the same cycle are independent. A
read of the word being written in the same cycle returns undefined data.
