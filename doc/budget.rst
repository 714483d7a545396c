Run times
=========

Budgets are measured on 2 cores. The figures below come from two sources on
2026-12-19.

The CI run is one ``bash .ci/run`` on a fresh clone of commit f203696, with an
empty HOME, a clean environment and the process held to two processors
(``taskset -c 0,1``, so ``nproc`` printed 2). It built the virtual
environment from requirements.lock, ran the unit tests, built the seven cells
and ran the whole ``signoff run``, which ended SIGNOFF OPEN. The times are the
ones that ``.ci/run`` and the Makefile print.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - item
     - measured
     - budget
   * - ``.ci/run``, whole (``make test``, venv set-up included)
     - 101 s
     - 60 minutes
   * - unit tests (pytest, 83 tests)
     - 23 s
     - 
   * - ``signoff run signoff/utfold.toml``, whole
     - 14 s
     - 30 minutes
   * - ``nproc``
     - 2
     - 

utfold's own time is the median of five counted runs after one warm-up,
pinned to one core, timed as whole processes, on the same machine. About
1.6 s of every run is Python start-up and the import of laygo2 and its
plotting package, measured alone with ``python -c "import utfold.build"``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - command
     - median wall
     - budget
   * - ``python -m utfold build uf_inv_1`` (2 transistors)
     - 1.86 s
     - 
   * - ``python -m utfold build uf_tie_1`` (2 transistors)
     - 1.78 s
     - 
   * - ``python -m utfold build w27`` (28 fingers, 3 runs)
     - 6.18 s
     - 10 s for a 40-transistor flop
   * - ``python -c "import utfold.build"``
     - 1.61 s
     - 

The 40-transistor budget can't be measured yet, because no flop is built. The
test cell w27 of ``tests/cases/width`` is the largest cell built here. Its
time goes mostly to the order search, which stops at 20,000 candidates. There
is no characterisation yet, so that budget is not measured either.
