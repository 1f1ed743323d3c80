Continuous integration
======================

CI runs ``.ci/run`` in a fresh clone, as root and with an empty HOME. The script checks that ngspice, OpenSTA, Yosys, ``signoff`` and the PDK are on the machine, creates the virtual environment with the packages of requirements.txt, runs the README's test command ``make test`` and then ``signoff run signoff/cavmin.toml`` with every planted fault, and prints the open items of signoff/pending. ``make test`` removes the built models and tables and runs ``make lib``, ``make dc``, ``make transient``, ``make vmin`` and ``make pytest`` in turn. Each of these targets prints its wall time as a line ``== make TARGET took N s``, and ``.ci/run`` prints the same line for its install, test and sign-off steps and for the whole run. ``make benchmark`` is not part of CI, because speed is measured by the benchmark and never asserted in a test.

Time budget
-----------

CI must end within 60 minutes on a machine of 2 cores. The budget below adds up to 50 minutes and keeps the other 10 for a slower machine. A stage that grows past its line is made faster, or its CI sample smaller, before anything is added to CI. A fault's own test must be cheap, because ``signoff`` runs it on a clean copy and again on the planted copy.

.. list-table:: CI time on 2 cores, in minutes
   :header-rows: 1

   * - Step
     - Measured at 40cee9f
     - Measured at 2c6aee9
     - Plan's figures at 2c6aee9
     - Budget
   * - installs
     - 0.8
     - 0.7
     - 0.5
     - 1
   * - NLDM and off-grid check
     - 3.8, two cells
     - 4.1, two cells
     - 2.5, two cells
     - 12
   * - LVF and σ/μ check
     - not built
     - not built
     -
     - 6
   * - device tables, table checks, Pelgrom fit
     - 4.7, at 25 °C only
     - 4.0, at 25 °C only
     - 2.8, at 25 °C only
     - 5
   * - DC agreement
     - 1.3, two cells
     - 1.5, two cells
     - 1.3, two cells
     - 3
   * - transient agreement
     - 1.4, two cells
     - 5.8, two cells
     - 3.5, two cells
     - 4
   * - Vmin and study table check
     - 2.0, two cells, no study table check (not built)
     - 12.7, two cells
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
     - 2.7 (1052 tests)
     - 2.5 (894 tests)
     - 1.6
     - 3
   * - signoff run with every fault
     - 3.2 (5 faults)
     - 1.7 (5 faults)
     - 1.4 (5 faults)
     - 5
   * - total
     - 19.9
     - 32.9
     - 20
     - 50

The column of 40cee9f is one run of ``.ci/run`` in a clean clone of that commit, on cores 0 and 1 (``taskset -c 0,1``, so two workers) with an empty HOME, while the machine's other cores were nearly idle. It ended in SIGNOFF PASS with every planted fault caught. The rows of the device tables and of the DC agreement split ``make dc`` at the time its Pelgrom fit was written. A clean clone compiles the solver's kernels once, about 20 s in the DC agreement and 30 s in the transient agreement, and ``signoff`` compiles them again in the copies in which it runs the faults of the solver, which is most of the growth of its line.

The column of 2c6aee9 comes from one run of each make target, in the order of ``make test``, in a clean clone of that commit on cores 4 and 5 (``taskset -c 4,5``) with ``CAVMIN_JOBS=2`` and an empty HOME, followed by one ``signoff run signoff/cavmin.toml`` in the same clone. The builds of other work ran on the machine's other six cores at the same time, and every stage took longer than in the run of the plan's figures at the same commit.

At 40cee9f every measured line lies inside its budget. The transient and Vmin stages, which lay past their lines for six cells at 2c6aee9 with only two cells built, now take 1.4 and 2.0 minutes, so the four other cells can enter them with the reduced CI sample of the plan. The device tables come closest to their line, at 4.7 of 5 minutes for one temperature, and the tables at 100 °C that the plan adds to CI will need that stage made faster first.
