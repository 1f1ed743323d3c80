Continuous integration
======================

CI runs ``.ci/run`` in a fresh clone, as root and with an empty HOME. The script checks that ngspice, OpenSTA, Yosys, ``signoff`` and the PDK are on the machine, creates the virtual environment with the packages of requirements.txt, runs the README's test command ``make test`` and then ``signoff run signoff/cavmin.toml`` with every planted fault, and prints the open items of signoff/pending. ``make test`` removes the built models and tables and runs ``make lib``, ``make dc``, ``make transient``, ``make vmin`` and ``make pytest`` in turn. Each of these targets prints its wall time as a line ``== make TARGET took N s``, and ``.ci/run`` prints the same line for its install, test and sign-off steps and for the whole run. ``make benchmark`` is not part of CI, because speed is measured by the benchmark and never asserted in a test.

Time budget
-----------

CI must end within 60 minutes on a machine of 2 cores. The budget below adds up to 50 minutes and keeps the other 10 for a slower machine. A stage that grows past its line is made faster, or its CI sample smaller, before anything is added to CI. A fault's own test must be cheap, because ``signoff`` runs it on a clean copy and again on the planted copy.

.. list-table:: CI time on 2 cores, in minutes
   :header-rows: 1

   * - Step
     - Measured at 210836e
     - Measured at 40cee9f
     - Plan's figures at 2c6aee9
     - Budget
   * - installs
     - 0.9
     - 0.8
     - 0.5
     - 1
   * - NLDM and off-grid check
     - 3.4, two cells
     - 3.8, two cells
     - 2.5, two cells
     - 12
   * - LVF and σ/μ check
     - not built
     - not built
     -
     - 6
   * - device tables, table checks, Pelgrom fit
     - 3.6, at 25 °C only
     - 4.7, at 25 °C only
     - 2.8, at 25 °C only
     - 5
   * - DC agreement
     - 1.8, four cells, a2bb2oi_1 and buf_8 reduced
     - 1.3, two cells
     - 1.3, two cells
     - 3
   * - transient agreement
     - 1.8, four cells, a2bb2oi_1 and buf_8 reduced, with their first-pass index (0.4)
     - 1.4, two cells
     - 3.5, two cells
     - 4
   * - Vmin and study table check
     - 3.8, four cells, a2bb2oi_1 and buf_8 reduced, no study table check (not built)
     - 2.0, two cells, no study table check (not built)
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
     - 2.1 (1077 tests)
     - 2.7 (1052 tests)
     - 1.6
     - 3
   * - signoff run with every fault
     - 2.7 (5 faults)
     - 3.2 (5 faults)
     - 1.4 (5 faults)
     - 5
   * - total
     - 19.9
     - 19.9
     - 20
     - 50

The column of 210836e is one run of ``.ci/run`` in a clean clone of that commit, on cores 0 and 1 (``taskset -c 0,1``, so two workers) with an empty HOME, while this work's benchmark and other runs used the machine's other cores. It ended in SIGNOFF PASS with every planted fault caught. The column of 40cee9f is a run of the same kind with the machine's other cores nearly idle. In both, the rows of the device tables and of the DC agreement split ``make dc`` at the time its Pelgrom fit was written. The transient row of 210836e includes the first-pass index of a2bb2oi_1 and buf_8 (22 s). A clean clone compiles the solver's kernels once, about 20 s in the DC agreement and 30 s in the transient agreement, and ``signoff`` compiles them again in the copies in which it runs the faults of the solver.

At 210836e every measured line lies inside its budget with a2bb2oi_1 and buf_8 added on the reduced sample, so no stage had to be made faster or smaller first. The Vmin stage comes closest, at 3.8 of 5 minutes. The reduced sample of a2bb2oi_1 took 60 s of solver and 117 s of ngspice CPU in that run (the stage's own timing), about 1.5 minutes of its wall time, most of it in the ngspice bisection of its 8 reference samples over twelve arc states. Scaled by arc states, mux2i_1 and xnor2_1 (6 and 4) would add about 1.2 minutes and bring the stage to its line, so it must be made faster or its sample smaller before they are added. The device tables stand at 3.6 of 5 minutes for one temperature, and the tables at 100 °C that the plan adds to CI will need that stage made faster first.
