Run times
=========

Budgets are measured on 2 cores. Use ``.ci/budget.sh``, which clones the
repository at a commit into a scratch folder, lays a read-only copy of
shared/ beside it as CI does, and runs ``bash .ci/run`` with an empty HOME,
``CI=true`` and no standard input, held to two processors with ``taskset``
(``nproc`` then prints 2)::

    .ci/budget.sh ../shared 0,1 HEAD

It prints the part times that the run reports and leaves the whole log in the
scratch folder.

CI run after the hvi band repair
--------------------------------

The run of commit 00cd1b6 on 2026-12-24, made with ``.ci/budget.sh`` on
processors 0 and 1 while the other six processors were idle, ended with
status 0 and SIGNOFF OPEN, with the same check results as the run below. The
host was faster than that of 2026-12-21: the same characterisation of the
nine timed cells, with the same netlists and byte-identical Liberty, took
209.5 s on 8 workers on this host against 345 s in the 8-core CI run of
820aea2. The figures of the two runs therefore cannot be compared as costs
of the code, and the run below stays the record of the slower host.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - item
     - measured
     - budget
     - before (cf13e2c, slower host)
   * - ``.ci/run``, whole (the ``make test`` time that it prints)
     - 1,692 s
     - 45 minutes
     - 3,018 s
   * - characterisation of the nine timed cells at tt and ss (106 tables,
       2 workers)
     - 662 s
     - 15 minutes
     - 1,161 s
   * - the PRBS block through the flow (``block/flow.sh``)
     - 38 s
     - 5 minutes
     - 81 s
   * - unit tests (pytest, 757 tests and 2 expected failures)
     - 144 s
     - 5 minutes
     - 181 s
   * - ``signoff run signoff/utfold.toml``, whole, with the six fault reruns
     - 764 s
     - 20 minutes
     - 1,438 s
   * - tests after ``signoff run`` (13 tests and 3 expected failures)
     - 17 s
     -
     - 35 s

Within ``signoff run`` the checks took arcs 381 s, spec 514 s, logic 269 s
and faults 248 s, each as signoff prints it. On this host the whole run, the
characterisation and ``signoff run`` are within their budgets, and on the
host of 2026-12-21 they are not.

The repair adds ``tests/test_hvi.py``, which starts KLayout 12 times, at
about 2 s each. The file took 40.4 s (median wall time of three whole pytest
runs at commit cc51185, held to processors 0 and 1, with an empty HOME).
``tests/test_edges.py``, which builds the same fourteen layouts, took 8.3 s
in the same way. The run above holds the file as of 00cd1b6, which started
KLayout 14 times and did not yet check each cell alone.

CI run after the combinational energy repair
--------------------------------------------

The run of commit cf13e2c on 2026-12-21, made with ``.ci/budget.sh`` on
processors 0 and 1 of the 8-core machine, ended with status 0 and SIGNOFF
OPEN. During its first 14 minutes a block flow and a ``signoff run`` of the
same commit ran on processors 2 to 7. It is the first 2-core run since the
TSPC core repair, which it includes. The times are those that the script, the
characteriser, the flow, pytest and the Makefile print.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - item
     - measured
     - budget
     - before (96c37c7)
   * - ``.ci/run``, whole (the ``make test`` time that it prints)
     - 3,018 s
     - 45 minutes
     - 2,974 s
   * - characterisation of the nine timed cells at tt and ss (106 tables,
       2 workers)
     - 1,161 s
     - 15 minutes
     - 1,185 s
   * - the PRBS block through the flow (``block/flow.sh``)
     - 81 s
     - 5 minutes
     - 78 s
   * - unit tests (pytest, 732 tests and 2 expected failures)
     - 181 s
     - 5 minutes
     - 190 s
   * - ``signoff run signoff/utfold.toml``, whole, with the six fault reruns
     - 1,438 s
     - 20 minutes
     - 1,336 s
   * - tests after ``signoff run`` (13 tests and 3 expected failures)
     - 35 s
     -
     - 37 s

Within ``signoff run`` the checks took arcs 837 s, spec 949 s, logic 506 s
and faults 488 s, each as signoff prints it. The characterisation's 104
tables that name a cell took 2,315 worker-seconds: uf_tspc_sdffr_1 61%,
uf_tspc_dffr_1 15% and uf_xor2_1 11%, and by kind the combinational arcs 23%,
the hold tables 22%, the flop pin power and leakage 18% and the setup tables
17%. The whole run, the characterisation and ``signoff run`` still miss their
budgets and stand in ``signoff/pending`` with these figures.

The energy repair runs the same transients as before and only drops the
end-current and input-charge measurements from the arc decks. The test that
it adds, ``tests/test_energy_cycle.py``, took 11.7 s (median wall time of
three whole pytest runs of that file, held to processors 2 and 3).

CI run after the model cut and the cheaper searches
---------------------------------------------------

The run of commit 96c37c7 on 2026-12-20, made with ``.ci/budget.sh`` on
processors 0 and 1 of the 8-core machine while other work ran on the other
six, ended with status 0 and SIGNOFF OPEN. The times are those that the
script, the characteriser, the flow, pytest and the Makefile print.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - item
     - measured
     - budget
     - before (05577a1)
   * - ``.ci/run``, whole (the ``make test`` time that it prints)
     - 2,974 s
     - 45 minutes
     - 6,154 s
   * - venv, build and extraction
     - about 150 s
     -
     -
   * - characterisation of the nine timed cells at tt and ss (106 tables,
       2 workers)
     - 1,185 s
     - 15 minutes
     - 3,735 s
   * - the PRBS block through the flow (``block/flow.sh``)
     - 78 s
     - 5 minutes
     - 57 s
   * - unit tests (pytest, 651 tests)
     - 190 s
     - 5 minutes
     - 778 s
   * - ``signoff run signoff/utfold.toml``, whole, with the six fault reruns
     - 1,336 s
     - 20 minutes
     - 1,482 s
   * - tests after ``signoff run`` (16 tests)
     - 37 s
     -
     -

The unit tests and the block meet their budgets. The whole run, the
characterisation and ``signoff run`` do not, and they stand in
``signoff/pending`` with these figures.

Within ``signoff run`` the checks took, each as signoff prints it: arcs
774 s, spec 884 s, logic 500 s and faults 450 s, with the others under 2
minutes. The leaky command ran once: signoff's output folder holds only
``spec/leaky/tt``, with the command's sf and fs runs under it, where before
the command ran once in each corner's folder (521 s each on 2 cores). The
spec check's notes in the run log name it as the one command that simulates
no corner.

The characterisation's 2,360 worker-seconds split by cell and by table kind
as follows, from the times that it prints for each table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - part
     - worker-seconds
     - share
   * - uf_tspc_sdffr_1
     - 1,514
     - 64%
   * - uf_tspc_dffr_1
     - 329
     - 14%
   * - uf_xor2_1
     - 233
     - 10%
   * - the other six cells
     - 284
     - 12%
   * - hold tables
     - 548
     - 23%
   * - combinational arcs
     - 504
     - 21%
   * - setup tables
     - 455
     - 19%
   * - flop pin power and leakage
     - 403
     - 17%
   * - clear, pulse, recovery, removal and clock-to-Q tables
     - 437
     - 19%

The hold tables cost most because several of them need the 5 us tail on
every sample: Q keeps its level in the short transient and loses it later in
the phase (finding S1 of :doc:`design_review`), so their searches go on with
the tail. The combinational arcs run at ngspice's default largest step, which
is the 1 ps print step. A 2 ps step would save about 40% of them, but it
moved one internal energy of uf_xor2_1 at ss by 0.9%, more than the 0.5% that
the change of method allowed, so it was not taken. The clock-to-Q, clear and
pin runs keep a 20 ps largest step throughout, because small steps only
around the edges moved a transition by 2 ps and an energy by 1.6%.

Each flop was also characterised alone at tt and ss on processors 0 and 1,
with ``python -m utfold characterise NAME --jobs 2`` at commit 96c37c7, timed
as a whole process with ``/usr/bin/time``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - flop
     - wall
     - CPU
     - budget once the tables are 3 by 3
   * - uf_tspc_dffr_1 (14 transistors, 24 tables)
     - 153 s
     - 285 s
     - 1 minute
   * - uf_tspc_sdffr_1 (26 transistors, 48 tables)
     - 806 s
     - 1,392 s
     - 2.5 minutes

At commit 05577a1, before the change, uf_tspc_dffr_1 took 509 s alone and
uf_tspc_sdffr_1 about 48 minutes. Both are still over the budgets that the 3 by 3 tables must meet.
The scan flop's last table, its pin power and leakage at ss (about 200 s),
runs alone on one worker at the end, so its two workers are busy for only 1.7
of the 2 cores on average.

After the TSPC core repair
--------------------------

The TSPC core repair (larger output inverters, each flop's slow clock edge at
its CLK max_transition in the sharing and hold benches) was not timed on 2
cores by itself. The 2-core run of cf13e2c above includes it. Its Liberty took 345 s on 8 workers, against 466 s for the same nine
cells before it, both on the shared 8-core machine while other work ran. The
flop tables now end at 0.95 and 1.2 ns, and the longest table is queued
first. A ``signoff run --only faults``
of the resized cells took 1,159 s on 8 cores, most of it the clean reruns of
the margin benches, which run one at a time, so the 2-core ``signoff run`` is
likely to be longer than the 1,336 s above.

The CI run of commit b707f29, the first with the repair, was made with
``.ci/budget.sh`` on all 8 processors on 2026-12-20. It ended with status 0
and SIGNOFF OPEN after 1,300 s: characterisation 299.5 s on 8 workers, the
block 77 s, the unit tests 189 s, ``signoff run`` 596 s (faults 268 s) and
the tests after it 36 s.

Earlier runs
------------

Budgets are measured on 2 cores. The CI run below is one ``bash .ci/run`` on
a fresh clone of commit 3f43be4 on 2026-12-20, with an empty HOME, a clean
environment, a copy of shared/ beside the clone, and the process held to two
processors (``taskset -c 6,7``, so ``nproc`` printed 2). It built the virtual
environment from requirements.lock, ran the unit tests, built, extracted and
characterised the cells, and ran the whole ``signoff run`` with its four fault
reruns, which ended SIGNOFF OPEN. The times are the ones that ``.ci/run``,
the characteriser and the Makefile print.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - item
     - measured
     - budget
   * - ``.ci/run``, whole (``make test``, venv set-up included)
     - 1,085 s
     - 60 minutes
   * - unit tests (pytest, 505 tests)
     - 210 s
     -
   * - characterisation of the eight timed cells, uf_tspc_dffr_1 included,
       at tt and ss (58 tables, 2 workers)
     - 661 s
     - 15 minutes
   * - ``signoff run signoff/utfold.toml``, whole, with the fault reruns
     - 148 s
     - 30 minutes
   * - ``nproc``
     - 2
     -

uf_tspc_dffr_1's own tables took 736.7 s of worker time in a separate 2-worker
run of the same day, about 368 s of wall time. The run above came before
uf_tspc_sdffr_1 was characterised. The scan flop alone took 2,252.5 s on 2
workers on a loaded machine and 608.8 s on 8 workers, so the whole library no
longer fits the 15 minutes on 2 cores. This miss stands in ``signoff/pending``
as ``plan:budget:characterise``.

The CI run of commit d8faec0 on the same day, also a fresh clone with an empty
HOME, ran on the machine's eight cores (``nproc`` printed 8) and is the first
with uf_tspc_sdffr_1 characterised and the PRBS block through the flow. It
ended SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - item
     - measured
     - budget
   * - ``.ci/run``, whole
     - 1,059 s
     - 60 minutes
   * - unit tests (pytest, 509 tests)
     - 241 s
     -
   * - characterisation of the nine timed cells at tt and ss (106 tables,
       8 workers)
     - 636 s
     - 15 minutes on 2 cores (not met, see above)
   * - the PRBS block through the flow (``block/flow.sh``, 8 cores)
     - 42 s
     - 5 minutes
   * - ``signoff run signoff/utfold.toml``, whole, with the fault reruns
     - 62 s
     - 30 minutes
   * - ``nproc``
     - 8
     -

The CI run of commit 730a78b on the same day, a fresh clone with an empty
HOME on eight cores, is the first with the margin benches. It ended SIGNOFF
OPEN.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - item
     - measured
     - budget
   * - ``.ci/run``, whole (the ``make test`` time that it prints)
     - 2,125 s
     - 60 minutes on 2 cores
   * - unit tests (pytest, 549 tests)
     - 609 s
     -
   * - the PRBS block through the flow (``block/flow.sh``, 8 cores)
     - 68 s
     - 5 minutes
   * - ``signoff run signoff/utfold.toml``, whole, with the six fault reruns
     - 568 s
     - 30 minutes on 2 cores
   * - ``nproc``
     - 8
     -

The margin benches add most of the growth. The spec check, which runs them,
took 382 s of the run's 568 s, and the two hand-check tests, which extract both flops and
run the leakage bench at sf and the sharing bench at tt, took 346 s of the
unit tests in a separate run. signoff starts the leaky command once for each
of its two corners, so its six decks run twice. This run was not held to two
cores, so it does not show whether CI and ``signoff run`` still fit their
2-core budgets.

The CI run of commit 17cc7cd, the same code, held to two processors
(``taskset -c 6,7``, ``nproc`` printed 2), ended SIGNOFF OPEN and shows that
they do not all fit.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - item
     - measured
     - budget
   * - ``.ci/run``, whole (the ``make test`` time that it prints)
     - 5,971 s
     - 60 minutes (not met)
   * - unit tests (pytest, 549 tests)
     - 667 s
     -
   * - the PRBS block through the flow (``block/flow.sh``, 2 cores)
     - 63 s
     - 5 minutes
   * - ``signoff run signoff/utfold.toml``, whole, with the six fault reruns
     - 1,579 s
     - 30 minutes
   * - the spec check alone, within that run
     - 1,188 s
     -

The whole CI run is over its budget, and this miss stands in
``signoff/pending`` as ``plan:budget:ci``.

utfold's own time is the median of five counted runs after one warm-up,
pinned to one core, timed as whole processes, on 2026-12-20 at commit
6a7327a. About 0.8 s of every run is Python start-up and the import of laygo2
and its plotting package, measured alone with
``python -c "import utfold.build"``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - command
     - median wall
     - budget
   * - ``python -m utfold build uf_inv_1`` (2 transistors)
     - 1.00 s
     -
   * - ``python -m utfold build uf_inv_2`` (2 transistors, 4 fingers)
     - 0.94 s
     -
   * - ``python -m utfold build uf_inv_4`` (4 transistors, 8 fingers)
     - 0.96 s
     -
   * - ``python -m utfold build uf_buf_1`` (4 transistors)
     - 0.95 s
     -
   * - ``python -m utfold build uf_buf_4`` (8 transistors)
     - 1.04 s
     -
   * - ``python -m utfold build uf_xor2_1`` (6 transistors)
     - 1.28 s
     -
   * - ``python -m utfold build uf_tie_1`` (2 transistors)
     - 0.98 s
     -
   * - ``python -m utfold build uf_tap_1``
     - 0.83 s
     -
   * - ``python -m utfold build uf_fill_8``
     - 0.80 s
     -
   * - ``python -m utfold build uf_tspc_dffr_1`` (14 transistors, clock
       model in the cost)
     - 2.16 s
     - 10 s for a 40-transistor flop
   * - ``python -m utfold build uf_tspc_dffr_1``, at commit 3f43be4
     - 3.05 s
     -
   * - ``python -m utfold build uf_tspc_sdffr_1`` (26 transistors), at
       commit 3f43be4
     - 8.35 s
     - 10 s for a 40-transistor flop
   * - ``python -c "import utfold.build"``
     - 0.79 s
     -

No flop of 40 transistors is built yet, so that budget is not measured. The
largest flop built, uf_tspc_sdffr_1 with 26 transistors, takes 8.35 s, most of
it in routing: the first candidate orders fail to route and each is tried
with up to 12 net orders before the next is taken. A 40-transistor flop is
likely to exceed 10 s with the router as it is.
