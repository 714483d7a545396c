Run times
=========

Budgets are measured on 2 cores. The CI run below is one ``bash .ci/run`` on
a fresh clone of commit 3f1fee5 on 2026-12-20, with an empty HOME, a clean
environment, a copy of shared/ beside the clone, and the process held to two
processors (``taskset -c 0,1``, so ``nproc`` printed 2). It built the virtual
environment from requirements.lock, ran the unit tests, built, extracted and
characterised the twelve cells and ran the whole ``signoff run``, which ended
SIGNOFF OPEN. The times are the ones that ``.ci/run``, the characteriser and
the Makefile print.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - item
     - measured
     - budget
   * - ``.ci/run``, whole (``make test``, venv set-up included)
     - 438 s
     - 60 minutes
   * - unit tests (pytest, 365 tests)
     - 82 s
     -
   * - characterisation of the seven timed cells at tt and ss (34 tables,
       2 workers)
     - 274 s
     - 15 minutes
   * - ``signoff run signoff/utfold.toml``, whole
     - 23 s
     - 30 minutes
   * - ``nproc``
     - 2
     -

The same characterisation took 67.6 s on 8 workers on 2026-12-19, in the
working tree of the same cells (``make views``).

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
   * - ``python -c "import utfold.build"``
     - 0.79 s
     -

No flop of 40 transistors is built yet, so that budget is not measured. The
largest flop built, uf_tspc_dffr_1, takes 2.16 s, most of it in the search for
column orders and in pricing each candidate with the clock model.
