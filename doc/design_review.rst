Design review
=============

The register file sits between the cyclic ADC and the cyclic DAC of the
arithmetic cell and holds 4 to 16 words of 8 bits, with one write port and one
read port. The residue stage is the times-two step of the cyclic ADC, built on
the shared-bias op-amp pair. The table below lists each case in which the
architecture, as first written, would have failed, the fix we took, and the
run that must show the fix works. Rows R1 to R9 keep the numbering of the
design review of the architecture.

So far the 8T bitcell ``regfile_bitcell`` and the mirrored 3x3 array
``regfile_bitcell_3x3`` are built. Both are clean in DRC and LVS, and the
bitcell is clean in the KLayout deck and in Magic's full rules. Its size and
its figures against ``bitcell_area`` and ``hold_snm`` are given in the
Results of regfile_bitcell. The extracted netlist is run by
``tb/bitcell/hold_snm.sp`` over fixed-seed mismatch samples for ``hold_snm``,
and ``tb/bitcell/snm.py`` takes the margin by the rotated-axes method with a
square search as a second method.
The leaf cells of the read path (clock buffer, RWL driver, precharge and
sense) are built and clean in DRC, LVS and extraction, and their read path is
measured in an 8x8 read bench with estimated wire (Read path). The write and
address cells are built and clean in the same way, and the tiler builds
``regfile_8x8`` (Register file, Floorplan), which is clean in DRC, LVS,
extraction and the LEF check. The block's read bench and the read-stack
faults are built (Read path, Read access of the 8x8 block). The pattern and
leakage benches, the Liberty, the Verilog, the other faults and the residue
stage are not built yet, and they are held on the pending list.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the addresses in rising-edge flops, the flop outputs move about
       0.49 ns after the edge at ss and 85 C while the wordline gates are
       already open. The previous word's RWL and WWL then pulse for 342 ps
       (ff, -40 C) to 555 ps (ss, 85 C), which is enough to discharge a read
       bitline or flip a cell, so a read returns the old word and a write
       lands in the old word as well.
     - serious
     - WE, WADDR and RADDR go into latches that are transparent while CLK is
       low, so the decode settles before the rising edge. WDATA stays in
       rising-edge flops. The latches take a later clock tap than the
       wordline gates, so the gates close before the latches open (see C1
       for the rising edge).
     - Pattern bench on the extracted 8x8 block for ``write_read`` and
       ``write_read_coverage`` at every corner and temperature, with
       back-to-back cycles to different words with opposite data, a read of
       the word written the cycle before, and WE falling while WADDR and
       WDATA move. Not built yet.
   * - R2
     - At ss and 85 C, shrinking one read-stack device to 0.42 um raises the
       time from RWL to RBL at 0.6 V from 170 ps to 245 to 252 ps, and
       shrinking both raises it to 323 ps. The read is planned well inside
       4 ns (R3), so a fault aimed at ``read_access`` could never fail.
     - serious
     - The read bench also prints the bitline time (RWL at 50 % to the sense
       output at 50 %), and our own binding row in ``signoff/regfile.toml``
       holds it at ss and 85 C to the bitline allotment of the read budget.
       The allotment is the first extracted figure plus 10 %, written down
       with its run and then locked. A shrunk access device also unloads
       the bitline, so it slows it less than a shrunk driver, and 20 %
       would let that fault through. Each stack device has its own fault
       entry naming that row. A second
       fault shrinks the read stack in the layout alone and must fail LVS.
       No fault entry is aimed at ``read_access``. Such an entry would stay
       open, a release run allows nothing open but a spec row out of reach,
       and we will not slow the design to make that row catch the fault.
     - The bitline time comes from its own bench, the first two cycles of
       the block's read bench, which fits CI where the read bench does not
       (M1). Row ``bitline_time`` at ``ss_hot``, at most 538.8 ps (the first
       figure, 489.8 ps, plus 10 %). In patched copies the narrow driver
       gives 677.9 ps and the narrow access device 603.0 ps, and they add
       0.20 and 0.11 ns to the read access (Read path, Read-stack faults).
       All three faults are entries of signoff/regfile.toml, run in every
       sign-off, and all three were caught in the clean-clone CI run of
       commit 294e6da.
   * - R3
     - The first read budget of 1.1 ns counted too few stages. With FO4 at
       0.25 ns (ss, 85 C, PMOS at L = 0.35 um), the flop, predecoder, gate,
       driver, bitline, sense, latch and output driver take 12 to 15 gate
       delays, 3.2 to 3.9 ns before extraction, and a CLK high phase sized
       from that budget would latch a precharged bitline.
     - serious
     - Latched addresses take the flop and predecoder out of the read path,
       which leaves 9 gate delays (about 2.4 ns). Read-path PMOS keep
       L = 0.35 um. The datasheet, the Liberty (as a minimum pulse width)
       and the bench clock state a minimum CLK high time. FO4 and the chain
       are measured before the periphery is drawn, and the budget is redone
       from those figures.
     - Read bench on the extracted 8x8 block for ``read_access`` at
       ``ss_hot``, in signoff/regfile_block.toml apart from CI (M1). Its
       first run failed on the decode (M4). With CLK low for 7.5 ns it is
       met: 2.6052 ns at ``ss_hot`` in the whole sign-off of commit 294e6da
       (Read path, Read access of the 8x8 block). FO4 at ss
       and 85 C and the read path of the extracted leaf cells, with the
       budget redone from them, are in Read path. Our own row
       ``read_path_access`` holds that path to 4 ns at ``ss_hot`` on every
       sign-off and stands in for the block's row in CI.
   * - R4
     - Every ngspice run loads the kit's models first, and every mismatch
       sample is its own run. The first limits asked for 269 runs, which at
       the first estimate of the load time came to about 49 core-minutes of
       model loading alone before any pattern, DRC, LVS or extraction.
     - serious
     - The 200-sample stretch row was removed from the limits. The
       budget counts the runs of each bench, plus the faults' copies, and
       caps the time of a pattern run (Run and time budget, Runs per
       sign-off). The 4-word and 16-word blocks join the same CI run only if
       the measured total still fits.
     - CI time and run count of each sign-off. The model load time, against
       the first estimate, is measured by ``ngspice -b`` on the header of a
       hold run (Run and time budget, Measured figures). The hold samples of
       this landing exist. The pattern, read and leakage runs are not built
       yet.
   * - R5
     - With the summing node on a single common-source device followed by a
       second common-source stage, the op-amp gain is about +3000. The loop
       through Cf then has a gain of about +1400, so at Vin = VCM + 0.1 V the
       output runs to a rail.
     - serious
     - Each op-amp is a differential pair with one gate at VCM and the
       summing node on the gate whose path through both stages inverts,
       followed by a common-source stage with Miller compensation.
     - Residue bench for ``residue_error``, and a loop-stability bench at
       feedback factors of 1 and 0.35 at ``ff_cold`` and ``ss_hot``. Not
       built yet.
   * - R6
     - The virtual ground sits at VCM plus the input pair's offset, 1.8 mV at
       one sigma (worst 4.4 mV over 40 seeds) for a 20/1 lvt pair at 10 uA.
       This puts the residue off by 1.9 LSB at one sigma, and by 31 LSB at
       fs if VCM is a fixed voltage set at tt.
     - serious
     - Each op-amp is auto-zeroed while its capacitors sample, so the offset
       is stored on them and cancelled. The op-amp must then be stable at a
       feedback factor of 1. The reference that Cs is switched to is
       corrected by C4.
     - ``residue_error_mismatch`` (20 fixed-seed samples at ``tt``) and the
       loop-stability bench. Not built yet.
   * - R7
     - A minimum switch at the summing node injects 0.144 fC (1.31 mV on
       250 fF), the 20/1 input devices drop the feedback factor to about
       0.35, the second stage loses 17 dB of gain at VCM + 0.5 V, and small
       MIM capacitors mismatch by more than a quarter LSB. The terms add up
       to 1.9 to 2.4 mV against half an LSB while ``dc_gain`` still passes at
       the operating point.
     - serious
     - Cs = Cf of at least 0.5 pF each (at least 56 um2 per capacitor), a
       half-size dummy on the summing-node switch, the span centred on VCM,
       at least 70 dB over the whole output range, and a budget whose terms
       add up to 0.9 mV. C3 shows that the noise term does not fit this
       budget.
     - ``residue_error`` at every corner, ``residue_error_mismatch``, and a
       gain-versus-output bench held to that gain by our own row. Not built
       yet.
   * - R8
     - At tt and 27 C the bitcell takes about 68 pA per bit, which leaves
       about 2 nA for the whole periphery of the 8x8 block under the 100 pA
       stretch limit. An idle-off lvt PMOS at L = 0.5 um leaks 263 pA per um
       of width, and the 16 wordline drivers alone add about 66 pA per bit.
       The estimate is 200 to 400 pA per bit.
     - moderate
     - Idle-off PMOS outside the read path use L = 1 um, which leaks about
       twelve times less. The read-path drivers keep the length of R3 for
       speed, and the miss of the stretch row is recorded with its figure.
       Every PMOS of the read-path leaf cells is on the read path, so none
       of them takes L = 1 um except the keeper, which is long to be weak.
     - Leakage bench on the extracted 8x8 block for ``leakage_per_bit`` at
       ``tt``, printed on every sign-off. Not built yet. The idle leakage of
       the extracted bitcell alone is given per corner in the Results of
       regfile_bitcell. It is highest at fs, where the off lvt pull-up leaks
       most. Every PMOS of the write and address cells that is off while
       CLK is low, for any input, is 1 um long, and ``tests/periphery.rs``
       holds the schematics to that (Write and address path).
   * - R9
     - In the kit's combined models the corner named sf gives 107 uA for a
       0.42/0.15 lvt NMOS against 86 uA at tt, and fs gives 65 uA, the
       reverse of the comments in the model file. A case argued to be worst
       at "fast N, slow P" would be run at the wrong corner.
     - note
     - Corners are named as the kit names them. Any statement of which
       device is fast at a skewed corner comes from a device sweep.
     - The corner list of the specification uses the kit's names (``sf``,
       ``fs``) and exists. The bitcell's read current (regfile_bitcell,
       Results) is higher at sf than at fs, so the nMOS is the fast device
       at sf, as found here. The device sweep in the datasheet is not built
       yet.
   * - C1
     - The address latches take the later clock tap, two inverters after the
       wordline gates, so at ss and 85 C they close about 0.5 ns after the
       gates open. An address that changes just after the rising edge (a
       controller flop on the same CLK) is then taken while the wordline is
       high, two read wordlines fire in one high phase, and RDATA becomes
       the OR of two words. A pattern that moves its inputs only in the low
       phase never shows this.
     - serious
     - The address latches are transparent only while both the early and the
       late clock taps are low, so they close on the early tap and open on
       the late one. The datasheet and the Liberty publish a hold time.
     - Our own row ``late_address_capture``, a pattern run with WE, WADDR,
       WDATA and RADDR changed at the published hold time after the rising
       edge, at ``ss_hot`` and ``ff_cold``. Not built yet. The latches and
       the late clock are drawn, the decode bench holds both edge margins
       and the published hold time in every sign-off (Write and address
       path), and the hold time is in Register file, Timing figures.
   * - C2
     - No minimum CLK low time or decode setup time is published. With a
       1 ns low phase at ss and 85 C, the latches open late on the later tap
       and the decode of the new address has not settled at the rising edge,
       so the old word stays selected for about 0.5 ns, more than a read
       bitline needs to discharge (R2).
     - serious
     - A minimum CLK low time and setup times for WE and the addresses are
       published, characterised so that no unselected wordline pulses and
       the read bitlines precharge fully.
     - Our own row ``short_low_phase``, a pattern run with CLK low for the
       published minimum time and every input at its setup time, at
       ``ss_hot`` and ``ff_cold``. Not built yet. The minimum low time and
       the setup times are published (Register file, Timing figures) and
       held to the decode bench in every sign-off.
   * - C3
     - The kT/C noise sampled on Cs and Cf at 0.5 pF, taken at three sigma
       and 85 C, does not fit beside the other lines of the R7 budget (the
       arithmetic is in Residue stage, Rules for the first design). A
       transient has no thermal noise, so the residue rows can pass with
       capacitors that are too small.
     - serious
     - Noise gets its own budget line at three sigma and 85 C, op-amp noise
       included. Cs and Cf are raised until the total closes, and every line
       is worked out again at the new size.
     - Noise analysis of the residue stage at 85 C against the noise line.
       Not built yet.
   * - C4
     - The architecture switches Cs both to a reference set by the bit and
       to the VCM line, and gives D no levels. Following the VCM line, Vin =
       VCM - 0.2 V gives 2 Vin - VCM = VCM - 0.4 V, outside the output span.
     - serious
     - Cs switches to VCM + D VREF, with D = +1 or -1. The rule, VREF and
       a worked example are in Residue stage, Rules for the first design.
     - Residue bench for ``residue_error`` swept over the whole input span.
       Not built yet.

Second review
-------------

Cases C1 to C4 were entered from a second reading of the architecture and
the specification, and nothing was simulated for them. The parts they concern
are not built, so each case stays on the pending list until its part is built
and simulated. C1 and C2 are held as the register file's rows
``late_address_capture`` and ``short_low_phase`` until the 8x8 block and its
pattern bench exist. The periphery that answers them is drawn, and its
decode bench times both edges (Write and address path). C3 and C4 are held
under the residue stage (``residue:*``).

Findings from measurement
-------------------------

These came from side runs on the drawn cells and the tiled block, not from
reading the plan. M1 and M3 keep the numbering of the design review of the
architecture, and M4 and M5 are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - One 16-cycle transient of an extracted 8x8 block took 1240 s at ss
       and 85 C with the simulator's default solver, so sixteen pattern runs
       and the sign-off as it stood would take about three hours of CI on two
       cores. The block as tiled is heavier still. The sign-off extracts it
       with every coupling capacitor and every wire resistor (14,793
       equations, 13,601 resistors, 18,623 capacitors), and with KLU and a
       50 ps maximum step one simulated ns of it takes about 26 s of one
       core (the smoke run on the extracted block at ss and 85 C, 37 ns in
       979 s). One run of the read bench, 33 cycles of 10.5 ns, took about
       2 h 35 min. Nearly all of it is factorisation: in a probe run of the
       read deck's first two cycles at ss and 85 C (ngspice's ``rusage``),
       KLU's factors held 766,000 non-zeros, 640,000 of them fill-in, each
       factorisation took about 0.26 s, and each time point took 3.5 Newton
       iterations.
     - serious
     - KLU for every simulation of the sign-off (no figure moved by more than
       0.11 %). The block's benches take a 75 ps maximum step, which moved
       no read figure by more than 0.2 % against 50 ps and saves 30 % of
       the time points. The read bench reads each word both ways in the
       fewest cycles its coverage allows. Its runs do not fit CI's
       60 minutes on two cores, so signoff/regfile_block.toml holds them and
       is run apart (``make signoff-block``), and in CI the read path of the
       leaf cells stands in for ``read_access``. The bitline row and its
       faults run in CI on the read bench's first two cycles. The pattern
       bench faces the same cost. Dropping corners or wire resistance was
       rejected, because each weakens a check.
     - Run and time budget: the KLU comparison, the block's run times (a
       read run with CLK low for 7.5 ns and a 75 ps step takes about
       2 h 30 min on a loaded machine) and the CI time on two cores
       (3126 s and 2547 s with the bitline bench and its faults).
   * - M3
     - The sign-off's decode bench ran input order 0 alone, while the edge
       margins were published for both orders. Order 1 gives the smaller
       margins at both corners: 270.3 against 271.9 ps rising at ss and
       85 C, and 140.4 against 141.5 ps rising and 97.7 against 99.9 ps
       falling at ff and -40 C.
     - moderate
     - The rows ``decode_rise_margin``, ``decode_fall_margin`` and
       ``decode_errors`` take both orders (``order = [0, 1]``), and the post
       script reads the order from the run.
     - The decode runs of the KLU comparison in Run and time budget (both
       orders at ``ss_hot`` and ``ff_cold``), and every sign-off since.
   * - M4
     - Ours, from the block's first read run at ss and 85 C. With CLK low for
       5 ns, above the published minimum of 4.79 ns, and every input 4.4 ns
       ahead of the edge, the decode has not settled in 21 of 32 cycles when
       CLK rises. Another word's RWL pulses past half VDD for up to 1.3 ns,
       and 68 of 256 bit reads return 1 for 0. Probing the block's nodes
       shows every stage of its clock and decode 0.1 to 0.7 ns later than on
       the decode bench with estimated loads, and CK rising 1.28 ns after
       CLK against 0.93 ns. A change of RADDR[0] from 0 to 1 settles last,
       about 7.8 ns after CLK falls. With CLK low for 6.0 ns four cycles
       read right but the new RWL rises 0.43 ns late; the decode stays out
       of the read access from about 6.6 ns.
     - serious
     - The read bench runs with CLK low for 7.5 ns, so its figures are the
       read path's alone. The published minimum low time is not changed
       yet: it is to be searched on the block by the pattern bench's C2
       cycles (``short_low_phase``, pending), and either published again
       from the block or won back by a faster clock buffer and decode.
     - The probe runs and the first read run (Read path, The decode of the
       block); the block's read runs at 7.5 ns (Read path, Read access of
       the 8x8 block).
   * - M5
     - At ss and 85 C a write on the extracted block fails with CLK high for
       2.5 ns and lands with 3.0 ns.
     - moderate
     - The write sets the minimum high time, not published yet.
     - Register file, Timing figures.
