Continuous integration
======================

CI runs ``.ci/run`` in a fresh clone, as root and with an empty HOME. The script checks that ngspice, OpenSTA, Yosys, ``signoff`` and the PDK are on the machine, creates the virtual environment with the packages of requirements.txt, runs the README's test command ``make test`` and then ``signoff run signoff/cavmin.toml`` with every planted fault, and prints the open items of signoff/pending. ``make test`` removes the built models and tables and runs ``make lib``, ``make dc``, ``make transient``, ``make vmin`` and ``make pytest`` in turn. Each of these targets prints its wall time as a line ``== make TARGET took N s``, and ``.ci/run`` prints the same line for its install, test and sign-off steps and for the whole run. ``make benchmark`` is not part of CI, because speed is measured by the benchmark and never asserted in a test.

Time budget
-----------

CI must end within 60 minutes on a machine of 2 cores. The budget below adds up to 50 minutes and keeps the other 10 for a slower machine. A stage that grows past its line is made faster, or its CI sample smaller, before anything is added to CI. A fault's own test must be cheap, because ``signoff`` runs it on a clean copy and again on the planted copy.

.. list-table:: CI time on 2 cores, in minutes
   :header-rows: 1

   * - Step
     - Measured at d607474
     - Measured at f396d94
     - Plan's figures at 2c6aee9
     - Budget
   * - installs
     - 0.9
     - 1.0
     - 0.5
     - 1
   * - NLDM and off-grid check
     - 4.6, two cells
     - 4.5, two cells
     - 2.5, two cells
     - 12
   * - LVF and σ/μ check
     - not built
     - not built
     -
     - 6
   * - device tables, table checks, Pelgrom fit
     - 6.3, at 25 and 100 °C on the wider axes (tables 3.9, checks 1.65, fit 0.75)
     - 7.0, at 25 and 100 °C (tables 2.6 and 2.4, checks 1.2, fit 0.8)
     - 2.8, at 25 °C only
     - 7.5
   * - DC agreement
     - 0.85, six cells, the four newer ones reduced
     - 0.85, six cells, the four newer ones reduced
     - 1.3, two cells
     - 1.5
   * - transient agreement
     - 2.5, as at f396d94, with the first-pass index
     - 2.7, six cells, the four newer ones reduced, with their first-pass index (0.6)
     - 3.5, two cells
     - 4
   * - Vmin and study table check
     - 3.8, as at f396d94
     - 4.0, six cells at 25 °C, the four newer ones reduced, and inv_2 at 100 °C; no study table check (not built)
     - 5.8, two cells
     - 5
   * - screen
     - not built
     - not built
     -
     - 2
   * - closed-form VM
     - not built
     - not built
     -
     - 1
   * - Yosys mapping, timed path, SDF
     - not built
     - not built
     -
     - 3
   * - pytest
     - 2.7 (1185 tests and one listed miss)
     - 2.5 (1132 tests)
     - 1.6
     - 3
   * - signoff run with every fault
     - 3.0 (5 faults)
     - 3.2 (5 faults)
     - 1.4 (5 faults)
     - 4
   * - total
     - 24.7
     - 25.8
     - 20
     - 50

The column of d607474 is one run of ``.ci/run`` in a clean clone of that commit, on cores 0 and 1 (``taskset -c 0,1``, so two workers) with an empty HOME, which ended in SIGNOFF PASS with every planted fault caught. The machine's other six cores ran the full-sample transient comparison from the second to the thirteenth minute of the run, through the NLDM, device table and DC agreement steps, and were idle after it. The parts of the tables row come from the times at which its files were written. The wider device tables hold 1.43 times the points of those of f396d94, and the tables part still fell from 5.0 to 3.9 minutes, because their sweeps now run without ngspice's HSPICE compatibility (row 10.4 of the design review). The table checks grew from 1.2 to 1.65 minutes, as the conductance lines run over the larger grid. No step passed its line. The tests added after d607474 (the end intervals of the real tables, the listed miss of inv_2 at 1.80 V) took pytest past its line of 3 minutes, at 248 s on 8 cores with nothing else running, because the benchmark's own test and the tests of the real tables each built the tables' lookups again. The solver now loads the tables once a process for each folder of tables, whichever build folder links to it, and packs them once for its kernel, and the same pytest run took 170 s. An earlier run at d60d604, with every other core of the machine busy, took 56 minutes and passed, which shows how far a loaded machine stretches these figures.

The column of f396d94 is one run of ``.ci/run`` in a clean clone of that commit, on cores 0 and 1 (``taskset -c 0,1``, so two workers) with an empty HOME, while the benchmark ran on two of the machine's other cores. It ended in SIGNOFF PASS with every planted fault caught. It is the first run that holds all six study cells, so the budget lines were set from it as the plan's CI section asks, with the total of 50 minutes and the reserve of 10 kept. The rows of the device tables and of the DC agreement split ``make dc`` at the time its Pelgrom fit was written, and the parts of the table row come from the times at which its files were written. A clean clone compiles the solver's kernels once, about 20 s in the DC agreement and 30 s in the transient agreement, and ``signoff`` compiles them again in the copies in which it runs the faults of the solver.

The tables row grew past its line of 5 minutes when the tables at 100 °C joined it, as each device and temperature is one ngspice load of about 100 s of CPU, and two cores build four. It was given 7.5 minutes, taken from the DC agreement, which fell from 1.8 to 0.85 minutes once ngspice's transfer curves ran without its HSPICE compatibility (row 9.4 of the design review), and from the sign-off line, which has measured 1.4 to 3.2 minutes. The Vmin stage took 4.0 minutes for six cells and inv_2 at 100 °C, against 3.8 minutes for four cells at 210836e, because the same change cut the ngspice reference of nor3_1 from 149 to 62 s of CPU and that of a2bb2oi_1 from 117 to 42 s. Every measured line lies inside its budget, and a stage that grows past its line must be made faster, or its CI sample smaller, before anything more is added.
