Run and time budget
===================

Every mismatch sample is its own ngspice run, so the sign-off's time grows
with the number of runs, and each run pays for loading the models first. The
figures below were measured with one ngspice thread per run on an 8-core
Xeon at 2.0 GHz, the model loads and the hold sample on the landing of the
bitcell, the rest again once the read-path cells and their benches had
joined the sign-off, and the decode figures and the whole run once the
write and address cells had. Runs limited to two cores used ``taskset -c 0,1``.

Measured figures
----------------

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - What
     - Time
     - Run
   * - Model load, the tt section as the sign-off writes it (the kit's
       ``continuous`` and ``corners`` files), no analysis
     - 0.2 to 0.5 s
     - ``ngspice -b`` on the header of a hold run, three runs
   * - Model load through ``.lib sky130.lib.spice tt``
     - 5.7 to 9.3 s
     - ``ngspice -b`` with only the ``.lib`` line
   * - One hold sample (two DC sweeps of 1001 points on the extracted cell)
     - 0.4 to 1.4 s
     - ``ngspice -b`` on a run folder of the sign-off
   * - One read-path transient (five cycles of the 8x8 read array on the
       extracted cells, wire resistance included, at ``ss_hot``)
     - 69 s, one run
     - ``signoff sim signoff/regfile.toml read_path --corner ss_hot --at
       cells_drawn=1 -j 1``, wall time
   * - One decode transient (two cycles of the decode path of both ports
       and one bit column, extracted cells, at ``ss_hot``)
     - 49 s, one run
     - ``signoff sim signoff/regfile.toml decode --corner ss_hot --at
       cells_drawn=1 -j 1``, wall time
   * - The 8x8 block in DRC (both decks), LVS, extraction with wire
       resistance and the LEF check
     - 12 s, 8 s, 21 s, 1 s
     - ``signoff run`` of a copy of the configuration that lists the block
       alone, ``--only drc,lvs,pex,lef``, as the run prints them
   * - Smoke run of the 8x8 block's schematic at tt (``make smoke``)
     - 59 s, one run
     - wall time of ``make smoke``
   * - Smoke run on the extracted 8x8 block (wire resistance kept), 37 ns
       at tt with a 50 ps step
     - over 30 min (stopped by the sign-off's time-out) with the default
       solver, 17 min 23 s with KLU
     - ``signoff sim`` of the smoke bench without ``--schematic``, one
       thread, the KLU run in a copy of the configuration with
       ``options = "klu"`` under ``[spice]``, wall time
   * - ``signoff run signoff/regfile.toml``, 50 hold samples, one read path,
       ten keeper runs, two decode runs and 33 boundary runs, fifteen cells
     - 14 min (8 cores)
     - wall time of the whole run
   * - ``.ci/run`` on a clean clone with an empty HOME, with format and
       lint checks
     - 1407 s (2 cores)
     - ``taskset -c 2,3 bash .ci/run``, wall time as it prints it, while
       another run of it held cores 0 and 1
   * - The same, with the 8x8 block and its smoke run (commit bb7dd84)
     - 1769 s (2 cores)
     - ``taskset -c 0,1 bash .ci/run``, wall time as it prints it, while
       other simulations ran on the remaining cores
   * - ``signoff run signoff/regfile.toml -j 2`` with the decode rows in both
       orders, the default solver against KLU
     - 2272 s with the default solver, in which the boundary check at
       ``ss_hot`` ran into the sign-off's 30-minute time-out; 1615 s with
       KLU, which finished it
     - the two runs side by side, pinned to cores 0 and 1 and to cores 2
       and 3 by ``taskset``, while other simulations held the remaining
       cores; wall time
   * - Operating point of the extracted 8x8 block at ``ss_hot`` (14,793
       equations)
     - 98 s with KLU (196 iterations); over 20 min with the default solver
       (stopped)
     - ``ngspice -b`` on the deck and netlist of a smoke run folder, with
       ``.op`` in place of ``.tran``
   * - Smoke run on the extracted 8x8 block at ``ss_hot`` with KLU, 37 ns
     - 1214 s with a 50 ps maximum step (778 time points); 615 s with
       2 ns, which read 3.1 % slow
     - the same, with ``.tran`` given the maximum step; wall time while six
       other simulations ran
   * - One run of the block's read bench (33 cycles, 348 ns, KLU, 50 ps
       maximum step)
     - 2 h 35 min at ``ss_hot``, 2 h 50 min to 3 h 0 min at the other four
       corners (7476 time points each)
     - ``signoff sim`` of the bench ``read`` in a copy of the configuration,
       with six other runs of it side by side on 8 cores (Read path, Read
       access of the 8x8 block); wall time
   * - ``.ci/run`` on a clean clone with KLU, the decode rows in both orders
       and the layout-only read-stack fault (commit 074cd0c)
     - 1333 s (2 cores)
     - ``taskset -c 0,1 bash .ci/run``, wall time as it prints it, while
       four read runs held cores 2 to 7
   * - One run of the block's read bench with CLK low for 7.5 ns (33
       cycles, 431 ns, KLU, 75 ps maximum step)
     - 2 h 30 min to 2 h 35 min at ``ss_hot``, tt, sf and fs (6258 to 6434
       time points); 2 h 40 min at ``ff_cold``
     - the whole sign-off of signoff/regfile_block.toml, ``-j 6`` and
       pinned to six cores, with CI's run on the other two; times of the
       run folders' files
   * - One run of the bitline bench at ``ss_hot`` (20.5 ns, KLU, 75 ps
       maximum step)
     - 9 min 38 s, and 25 s to extract the block first
     - ``signoff sim signoff/regfile.toml bitline --corner ss_hot -j 1``,
       with five other simulations side by side; times of its run folder's
       files
   * - ``.ci/run`` on a clean clone with the bitline bench, the row
       ``bitline_time`` and all three read-stack faults (commit 294e6da)
     - 3126 s (2 cores): spec 1724 s, of which the bitline run took
       14 min 37 s; faults 834 s
     - ``taskset -c 0,1 bash .ci/run``, wall time as it prints it, while the
       whole sign-off of signoff/regfile_block.toml held cores 2 to 7
   * - The same after the pending list and notes were brought up to date
       (commit 17e13a1)
     - 2547 s (2 cores): spec 1394 s, faults 779 s
     - the same, with five of the whole sign-off's read runs on cores 2
       to 7
   * - The same again (commit 32f407a)
     - 2398 s (2 cores): spec 1336 s, faults 615 s
     - the same, with the whole sign-off's last read run and its faults on
       cores 2 to 7
   * - ``signoff run signoff/regfile_block.toml -j 6``, the whole sign-off,
       on a clean clone (commit 294e6da)
     - 2 h 50 min: spec 9636 s, faults 589 s; ``SIGNOFF OPEN``
     - ``taskset -c 2-7``, with CI's runs on cores 0 and 1; wall time

KLU moved no printed figure of the sign-off's runs by more than 0.11 %
(313 figures of the two runs above; the largest was the rising margin of the
decode bench at ``ss_hot`` in order 0, 271.6 ps against 271.9 ps). The read
path figures agreed to the last printed digit, and the boundary check gave
the same counts at ``ff_cold`` (0 and 0). At ``ss_hot`` its default-solver
run did not finish, and its counts of 0 and 0 are those of every earlier
sign-off.

The first estimate of about 10 s per model load, on which R4 of the design
review was counted, comes close only for the ``.lib`` form. The sign-off
includes the model files directly and loads them in well under a second, so
the 50 samples of ``hold_snm`` take under a minute on two cores.

Runs per sign-off
-----------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs now
     - Runs planned for the 8x8 block
   * - hold (``hold_snm``)
     - 50
     - 50
   * - pattern (``write_read``, ``write_read_coverage``)
     - not built
     - 12 (4 corners at 3 temperatures)
   * - pattern at the input limits (``late_address_capture``,
       ``short_low_phase``)
     - not built
     - 4
   * - read (``read_access``, the stretch row
       ``read_access_every_corner``)
     - 5, in signoff/regfile_block.toml only
     - 5
   * - bitline (``bitline_time`` and the two width faults)
     - 3 (``ss_hot``, the nominal block and two patched copies)
     - 3
   * - read path of the leaf cells (``read_path_access``)
     - 1
     - 1, until the block's read bench replaces it
   * - keeper (``keeper_against_stack``, ``keeper_hold``)
     - 10 (5 corners, each also at 85 C)
     - 10
   * - leakage
     - not built
     - 1
   * - decode (``decode_rise_margin``, ``decode_fall_margin``,
       ``decode_errors``)
     - 4 (``ss_hot`` and ``ff_cold``, each in both input orders)
     - 4
   * - published times (``published_times_hold``,
       ``published_times_are_boundaries``)
     - 33 (19 at ``ss_hot``, which sets five figures, and 14 at
       ``ff_cold``)
     - the same

The benches ``fo4``, ``min_high`` and ``boundaries_search`` carry no row,
so the sign-off does not run them. They are run with ``signoff sim`` for the
figures in Read path and Register file, Timing figures. ``min_high`` takes
10 transients of the read path, and ``boundaries_search`` about 120 of the
decode bench at each corner (six searches of about ten steps, each in two
orders).

The boundary check runs its 19 transients at ``ss_hot`` one after the
other, about 14 minutes of one core. The block's transients are far longer.
The sign-off extracts the block with every coupling capacitor and every wire
resistor, and the resulting 14,793 equations take about 0.26 s for each
factorisation even with KLU, so one simulated ns costs about 26 s of one
core with a 50 ps maximum step and about 16 s with 75 ps. One read run,
33 cycles, takes about two hours at 75 ps, and the read rows need five of
them. Those runs therefore sit in signoff/regfile_block.toml, which is run
apart from CI. The bitline bench, the read bench's first two cycles, takes
about 10 minutes of one core and runs in CI with its two faults. The
pattern bench, which must cover 12 corners and temperatures, will face the
read bench's cost (Design review, M1). CI runs signoff/regfile.toml, whose
total is given in the table above.
