Continuous integration
======================

CI runs ``.ci/run`` in a fresh clone, as root and with an empty HOME. The script checks that ngspice, OpenSTA, Yosys, ``signoff`` and the PDK are on the machine, creates the virtual environment with the packages of requirements.txt, runs the README's test command ``make test`` and then ``signoff run signoff/cavmin.toml`` with every planted fault, and prints the open items of signoff/pending. ``make test`` removes the built models and tables and runs ``make lib``, ``make dc``, ``make transient``, ``make vmin`` and ``make pytest`` in turn. Each of these targets prints its wall time as a line ``== make TARGET took N s``, and ``.ci/run`` prints the same line for its install, test and sign-off steps and for the whole run. ``make benchmark`` is not part of CI, because speed is measured by the benchmark and never asserted in a test.

Time budget
-----------

CI must end within 60 minutes on a machine of 2 cores. The budget below adds up to 50 minutes and keeps the other 10 for a slower machine. A stage that grows past its line is made faster, or its CI sample smaller, before anything is added to CI. A fault's own test must be cheap, because ``signoff`` runs it on a clean copy and again on the planted copy.

.. list-table:: CI time on 2 cores, in minutes
   :header-rows: 1

   * - Step
     - Measured on 2 cores (2c6aee9, this work's run)
     - At 2c6aee9 (the plan's figures)
     - Budget on 2 cores
   * - installs
     - 0.7
     - 0.5
     - 1
   * - NLDM and off-grid check
     - 4.1, two cells
     - 2.5, two cells
     - 12
   * - LVF and σ/μ check
     - not built
     -
     - 6
   * - device tables, table checks, Pelgrom fit
     - 4.0, at 25 °C only
     - 2.8, at 25 °C only
     - 5
   * - DC agreement
     - 1.5, two cells
     - 1.3, two cells
     - 3
   * - transient agreement
     - 5.8, two cells
     - 3.5, two cells
     - 4
   * - Vmin and study table check
     - 12.7, two cells, no study table check (not built)
     - 5.8, two cells
     - 5
   * - screen
     - not built
     -
     - 2
   * - closed-form VM
     - not built
     -
     - 1
   * - Yosys mapping, timed path, SDF
     - not built
     -
     - 3
   * - pytest
     - 2.5 (894 tests)
     - 1.6
     - 3
   * - signoff run with every fault
     - 1.7 (5 faults)
     - 1.4 (5 faults)
     - 5
   * - total
     - 32.9
     - 20
     - 50

The measured column comes from one run of each make target, in the order of ``make test``, in a clean clone of commit 2c6aee9 on cores 4 and 5 (``taskset -c 4,5``) with ``CAVMIN_JOBS=2`` and an empty HOME, followed by one ``signoff run signoff/cavmin.toml`` in the same clone. The installs row is ``make .venv/ready``, which fetches every package afresh. The rows of the device tables and of the DC agreement split ``make dc`` at the time its Pelgrom fit was written. The builds of other work ran on the machine's other six cores at the same time, and every stage took longer than in the run of the plan's figures at the same commit (make vmin 12.7 against 5.8 minutes). The transient and Vmin rows of this run lie past their lines for six cells with only two cells built, so these two stages must be made faster before a cell is added to CI.
