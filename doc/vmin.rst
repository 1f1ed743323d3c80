Mismatch sampling and Vmin
==========================

The minimum functional supply Vmin of a cell is the lowest supply at which every mismatch sample of a loop of two instances of the cell still has a positive noise margin in every arc state. It is found by bisection over a set of threshold shifts, with a failure test that is either CAVMIN's own solver on the device tables or ngspice on the kit netlist. Both failure tests share the margin code of doc/solver.rst and the bisection code, so they differ only in how the transfer curves are found. The six study cells are built at tt and 25 °C, and inv_2 also at 100 °C, at 3σ with 256 Sobol pairs. The other temperatures and levels belong to the study and stand in signoff/pending.

Pelgrom fit
-----------

The threshold spread of a transistor is taken as σ(ΔV_T) = A_VT/√(W·L), with one A_VT for each device kind. A_VT is fitted to the kit's own mismatch Monte Carlo. For each device kind and each of seven sizes, one ngspice deck (cavmin/spice/pelgrom.sp) holds 256 instances in the tt_mm section, seeded by ``.option seed`` (101 to 107 for the nfet_01v8, 201 to 207 for the pfet_01v8_hvt). Each instance's gate is swept in 2 mV steps at |V_DS| = 50 mV, and its threshold is the |V_GS| at which |I_D| reaches 100 nA·W/L, with log|I_D| interpolated between sweep points. A_VT is the least-squares slope of σ against 1/√(W·L) through the origin. ``python -m cavmin pelgrom`` writes build/pelgrom/fit.csv and avt.csv, and ``make report`` copies the fit to doc/results/pelgrom.csv with the run that made it.

.. list-table:: Fit of ``make dc`` at aa18f51
   :header-rows: 1

   * - Device
     - A_VT (mV·µm)
     - Residual at the cell size
     - Residuals over the seven sizes
   * - sky130_fd_pr__nfet_01v8
     - 10.47
     - −3.3 % at 0.65/0.15
     - −198 % (5/1) to +23.6 % (0.42/0.15)
   * - sky130_fd_pr__pfet_01v8_hvt
     - 4.81
     - −1.8 % at 1.0/0.15
     - −6.4 % (0.65/0.15) to +17.7 % (5/1)

The kit scales the nfet's mismatch by size terms in 1/L, 1/W and 1/(W·L), so the nfet does not follow Pelgrom's law across sizes. At the cells' own sizes the fit is within a few percent, and the residual there is named beside every Vmin result. The fit is made at 25 °C alone, and Vmin at every other temperature takes the same A_VT, so a change of the kit's mismatch with temperature is not modelled.

Sobol scheme
------------

A set of N pairs is drawn from scipy.stats.qmc.Sobol, scrambled with seed 1, with one dimension for each transistor of each instance of the loop pair (8 for inv_2, 12 for nor3_1, 20 for a2bb2oi_1, mux2i_1 and xnor2_1, and 44 for buf_8). Each coordinate u becomes z = Φ⁻¹(u), and the shift of a transistor is σ·(k/q_N)·z with q_N = Φ⁻¹(1 − 1/(2N)). The worst of N Gaussian draws lies about q_N out along any direction, so the scale takes the set out to about kσ at a level of k sigma (2.886 for N = 256, 3.67 for N = 4096). A positive shift makes either device weaker: the solver takes V_GS − ΔV_T for the NMOS and V_SG − ΔV_T for the PMOS, and the ngspice netlist places a source of ΔV_T in series with each gate, pointing so that it subtracts from the gate drive of either kind. Parallel fingers (inv_2 has two of each kind, buf_8 three in its first stage and eight in its second) are separate transistors with their own draws. tests/test_two_stage_cells.py shifts single fingers of buf_8 by 150 mV on both engines, and they move VM by +7.1 mV (one of the three first-stage nfets), +72.9 mV (all three), −7.0 mV (one first-stage pfet) and −0.25 mV (one output nfet), with the engines within 0.1 µV of each other. Without a level the shifts are plain Gaussian draws, which the per-sample distributions and the comparison of schemes use.

The reach of a set is reported along the direction in which Vmin grows fastest, the gradient of a least-squares plane of per-sample Vmin over z. A loop's Vmin does not change when its two instances are exchanged, and it grows with their difference in either direction, so a plane over the raw coordinates follows only the part where both instances lean the same way. Each pair is therefore folded first: where the right lobe of the limiting arc state is the smaller at the sample's own Vmin, the coordinates of the two instances are exchanged, so that the same lobe limits every sample whose limiting state inverts. The lobes of a non-inverting loop stay where they are under the exchange, so the fold does not hold where such a state limits, as in a2bb2oi_1, mux2i_1 and xnor2_1. The reach of the sample of highest Vmin and that of the farthest sample are given in σ along the gradient of the plane over the folded pairs, together with the share of the variance of Vmin that it explains.

Kit scheme
----------

The kit's own draws come from one ngspice deck (cavmin/spice/draws.sp) that holds every transistor of N pairs in the tt_mm section, seeded only by ``.option seed``, and prints each instance's delvto before any analysis. The same seed repeats the draws in a deck of another shape, and no sample deck holds a ``reset``. delvto also carries a size term that the tables already contain (−14.0 mV for the pfet_01v8_hvt at 1.0/0.15, zero for the nfet_01v8), and a positive delvto strengthens a PMOS. The shift is therefore ΔV_T = delvto − delvto_tt for the NMOS and −(delvto − delvto_tt) for the PMOS, with delvto_tt read from the same deck in the tt section.

A threshold shift read back from delvto acts on the drain current almost as a gate shift does. At |V_GS| = 0.35 V and |V_DS| = 0.1 V the gate source leaves 0.84 % of the change in log|I_D| unmatched for the nfet_01v8 and 4.3 % for the pfet_01v8_hvt, against about 200 % for a swapped sign, and the unmatched share grows with the gate voltage (tests/test_kit_draws.py).

Bisection
---------

The search follows the DRV evaluation paper, Section 2.1. The range starts at lo = 0 and hi = 1.80 V. Before the search, the failure test runs at hi over every sample, and a failing sample raises. While hi − lo > 0.001 V, the failure test runs at mid = (lo + hi)/2 and names the endpoint that moves: lo if any sample has SNM ≤ 0, hi otherwise. Eleven halvings reach the tolerance, and Vmin is the final hi. The sample that failed at the last failing midpoint is recorded as the worst sample. A failure test stops at its first failing chunk, so this is the failing sample of least margin in that chunk: with the solver's chunks of 16 in order of per-sample Vmin it is nearly always the sample of highest Vmin, and with ngspice's chunks of one it is the first failing sample in the solver's order. A failure test that cannot give a finite margin for every sample it was asked about (an ngspice error, a case the solver cannot solve, a missing table) ends the search with an error.

Per-sample Vmin halves every sample's own range at once, each at its own midpoint, in one call of the failure test per halving. Both searches move their endpoints with the same rule (cavmin/vmin.py). Where every sample's SNM changes sign once with supply, the set's Vmin equals the largest per-sample Vmin exactly, because both walk the same midpoints. A difference is the only sign that some sample's margin is not monotone, and the stage raises on it.

The per-sample ngspice search of the stage starts each sample from a bracket instead of the whole range. The solver's per-sample Vmin of the sample is the hi of its last interval of the search tree, and the bracket is the deepest interval of the tree that holds that last interval with a spare on either side. The spare is zero, because the two engines agreed on 120 of the 128 reference samples in ``make test`` at 8d13855 and missed the others by one step of 0.88 mV, and a miss costs one or two more tests, where one step of spare would cost about three more on every sample. ngspice tests the bracket's hi, then its lo once the hi passes (the lo = 0 of the whole range is never tested, as in the full search). A bracket that is not confirmed is widened to its parent interval, up to the whole range, and the confirmed bracket is halved with the same endpoint rule, without testing any outcome twice. Where a sample's SNM changes sign once with supply, the result is exactly that of the full search, because both end in the same interval of the same tree. Where it does not, the two can part. A sample that fails only in a narrow window of supply around the solver's value is given the top of the window while the full search ends near zero, and the set's bisection then equals the largest per-sample Vmin, so the consistency check cannot show that margin (tests/test_vmin.py). In this work's run at 65c0c4a (Agreement, last table) the bracket took 140 ngspice evaluations over the 64 reference samples of inv_2 and 130 over those of nor3_1, against 768 for the full search, with the same per-sample Vmin on every sample.

Failure tests
-------------

The SNM of a sample at a supply is the least over the cell's arc states of the signed margin of the loop of its two instances. A failure test takes the samples in its own order, in chunks, and stops at the first chunk that holds a failure, where it names the failing sample of least margin.

.. list-table::
   :header-rows: 1

   * - Failure test
     - Curves
     - Order and chunk
   * - solver
     - 101 equal input steps from 0 to VDD
     - all samples at once, or worst first by a priority (an earlier per-sample Vmin) in chunks of 16
   * - ngspice
     - 40 points, 8 below, 23 across and 8 above the transition window
     - one sample at a time in each load, worst first by the solver's SNM at that supply

The ngspice test keeps its loads open for the whole search (cavmin/spice/failure.sp), each driven through ngspice's pipe: each batch of commands changes the supply, the side inputs, the gate sources and the window by ``alter``, sweeps, and writes each curve as a binary raw file. An error line in a batch's log raises. Like the transfer decks of doc/solver.rst, these loads run without ngspice's HSPICE compatibility and at reltol 1e-4, which takes about a seventh of the Newton iterations and holds a node to about a ten-thousandth of the supply. Every input pin is a behavioural source that either follows the swept input or holds its side level, so every arc state shares the load. The sweep variable runs from 0 to 1 in 39 equal steps, and the input follows it in three straight segments whose inner ends are the transition window: the input range over which the solver's curve of the same instance moves from 5 % to 95 % of its swing, one solver step further out, kept 1 % of VDD from either rail. In a probe of the design review, the window spanned 22 to 45 % of VDD at the Vmin of the six worst inv_2 samples, and the 40-point SNM at each sample's Vmin lay within 0.09 mV of a 401-point ngspice sweep, and a guide deliberately wrong by 50 to 200 mV on every nfet moved it by no more than 0.4 mV. The guide sets only the order and the points, and a supply passes only when every sample passes, so it cannot hide a failing sample.

Agreement
---------

``python -m cavmin vmin inv_2 nor3_1 a2bb2oi_1 mux2i_1 xnor2_1 buf_8`` (run by ``make vmin`` and so by ``make test``) finds per-sample Vmin of all 256 pairs with the solver, takes the reference set of 64 (the 16 of highest per-sample Vmin, then the lowest-numbered others), and runs four searches in the worker pool: the solver's bisection over all 256 and over the reference set, and the ngspice bisection and per-sample Vmin over the reference set. The solver's per-sample search is split among the workers, and each part also finds the side of each of its samples at the sample's own Vmin (used for the reach below) and keeps every margin that it finds. Both set bisections of the solver take those margins instead of solving the same curves again. The solver's and ngspice's bisections of the reference set run one after the other in one worker, and the ngspice guide takes the curves that the solver's bisection has solved. The ngspice bisection runs in one load for each worker, each load taking the next sample in the solver's order, and it still names the first failing sample in that order, as a single load would. The per-sample ngspice search starts from the bracket described under Bisection and is split among the workers, each part in a load of its own. The solver's Vmin over the reference set must lie within 10 mV of ngspice's, and so must the per-sample Vmin of every reference sample, or the stage fails. Its results go to build/vmin/, and ``make report`` writes doc/results/vmin_agreement_tt_25.csv and doc/results/vmin_reference_tt_25.csv with the run that made them. In CI, a2bb2oi_1, mux2i_1, xnor2_1 and buf_8 take the reduced sample: 64 pairs and a reference set of 8 (the 2 of highest per-sample Vmin, then the 6 lowest-numbered others). ``make vmin`` also runs ``vmin --temp 100 inv_2`` on the tables of 100 °C with the shifts of the 25 °C fit, over 256 pairs in ``make all`` and over 64 pairs, all of them in the reference set, in CI. A curve whose guide runs back against its swing by more than 0.1 mV (a bump, as in the S arcs of mux2i_1 and the inverting arcs of xnor2_1 near Vmin) is swept by ngspice at four times the points, because a bump of a few mV fell between the 40 points and its loop read several mV too large. A set of 64 pairs is scaled by 3/q_64 = 1.24 against 3/q_256 = 1.04, so its samples lie farther out, and its Vmin is not that of the 256 pairs.

.. list-table:: Vmin at tt, 25 °C and 3σ over 256 Sobol pairs, the full sample of ``make all``
   :header-rows: 1

   * - Cell
     - Solver, all 256
     - Solver, reference set
     - ngspice, reference set
     - Error
     - Worst sample
     - Per-sample Vmin that differ
     - CPU s, solver and ngspice
   * - inv_2
     - 186.3 mV
     - 186.3 mV
     - 186.3 mV
     - 0.0 mV
     - 152 on both engines
     - 6 of 64, each by one step of 0.88 mV
     - 23 and 14
   * - nor3_1
     - 261.0 mV
     - 261.0 mV
     - 261.0 mV
     - 0.0 mV
     - 93 on both engines
     - 2 of 64, each by one step of 0.88 mV
     - 65 and 69
   * - a2bb2oi_1
     - 241.7 mV
     - 241.7 mV
     - 240.8 mV
     - +0.9 mV
     - 9 on both engines
     - 3 of 64, each by one step of 0.88 mV
     - 363 and 862
   * - mux2i_1
     - 245.2 mV
     - 245.2 mV
     - 245.2 mV
     - 0.0 mV
     - 57 on both engines
     - 1 of 64, each by one step of 0.88 mV
     - 171 and 205
   * - xnor2_1
     - 237.3 mV
     - 237.3 mV
     - 237.3 mV
     - 0.0 mV
     - 14 on both engines
     - 4 of 64, each by one step of 0.88 mV
     - 99 and 108
   * - buf_8
     - 167.9 mV
     - 167.9 mV
     - 167.9 mV
     - 0.0 mV
     - 250 on both engines
     - 4 of 64, each by one step of 0.88 mV
     - 41 and 31

The rows are from ``python -m cavmin --build build vmin inv_2 nor3_1 a2bb2oi_1 mux2i_1 xnor2_1 buf_8`` at commit 58647eb, the full sample of ``make all``, in a clean clone with two workers. The same command at commits d60d604 and 745b29d, on the wider device tables with three and two workers, gave the same Vmin, worst samples, per-sample Vmin and reach to every digit of the reports, and doc/results/vmin_agreement_tt_25.csv and doc/results/vmin_reference_tt_25.csv are made from the run of 745b29d, as are the files of 100 °C below. The Vmin, worst samples and per-sample Vmin of inv_2, nor3_1, a2bb2oi_1 and buf_8 are those of 96f41a2, when ngspice still ran under its HSPICE compatibility, and its CPU time fell by a factor of 1.2 to 2.7 (nor3_1 177 against 69 s). a2bb2oi_1 costs ngspice most, as every evaluation sweeps its twelve arc states in both instances. The reach of a2bb2oi_1, mux2i_1 and xnor2_1 comes from a plane over pairs that the fold of the Sobol scheme cannot align where a non-inverting state limits (R² of 0.43, 0.53 and 0.73).

The same stage at 100 °C (``vmin --temp 100 inv_2``, same clone and commit, doc/results/vmin_agreement_tt_100.csv) gives inv_2 a Vmin of 134.5 mV on both engines over the 64-sample reference set and on the solver over all 256 (worst sample 152 on both), 51.8 mV below its Vmin at 25 °C, with 6 of 64 per-sample Vmin one step apart. The reduced sample gave the following in ``.ci/run`` at f396d94 on 2 cores, and the same Vmin and per-sample Vmin at 58647eb.

.. list-table:: Vmin at tt and 3σ over 64 Sobol pairs, the reduced sample of CI
   :header-rows: 1

   * - Cell
     - T (°C)
     - Solver, all 64
     - Solver, reference set
     - ngspice, reference set
     - Error
     - Per-sample Vmin that differ
     - CPU s, solver and ngspice
   * - a2bb2oi_1
     - 25
     - 263.7 mV
     - 263.7 mV
     - 262.8 mV
     - +0.9 mV
     - 1 of 8, by one step of 0.88 mV
     - 76 and 42
   * - mux2i_1
     - 25
     - 264.6 mV
     - 264.6 mV
     - 264.6 mV
     - 0.0 mV
     - none of 8
     - 45 and 19
   * - xnor2_1
     - 25
     - 254.9 mV
     - 254.9 mV
     - 254.9 mV
     - 0.0 mV
     - none of 8
     - 33 and 13
   * - buf_8
     - 25
     - 161.7 mV
     - 161.7 mV
     - 161.7 mV
     - 0.0 mV
     - 1 of 8, by one step of 0.88 mV
     - 16 and 7
   * - inv_2
     - 100
     - 138.0 mV
     - 138.0 mV
     - 138.0 mV
     - 0.0 mV
     - 2 of 64, each by one step of 0.88 mV
     - 14 and 13

The reference set holds 8 samples for the four cells at 25 °C and all 64 for inv_2 at 100 °C. The solver's CPU time includes the guide curves of the ngspice searches and the folding of the pairs. The whole stage took 238 s on 2 cores in that run, against 225 s for four cells at 210836e, when ngspice still ran under its HSPICE compatibility.

.. list-table:: Reach of the same sets, in σ along the gradient of the plane of per-sample Vmin over the folded pairs
   :header-rows: 1

   * - Cell
     - Sample of highest Vmin
     - Farthest sample
     - Variance explained by the plane
   * - inv_2
     - 3.56
     - 3.56
     - 0.75
   * - nor3_1
     - 3.02
     - 3.02
     - 0.69
   * - a2bb2oi_1
     - −0.01
     - 2.85
     - 0.43
   * - mux2i_1
     - 2.69
     - 3.83
     - 0.53
   * - xnor2_1
     - 2.43
     - 3.09
     - 0.73
   * - buf_8
     - 2.86
     - 3.28
     - 0.45
   * - inv_2 at 100 °C
     - 3.45
     - 3.45
     - 0.78

In inv_2 and nor3_1 the sample of highest Vmin is also the farthest along the gradient, about 3σ out or a little beyond, as the level scale intends. Before the pairs were folded, the plane over the raw coordinates explained a third of the variance and put inv_2's sample of highest Vmin 0.90σ out (``make test`` at ce09b26). The plane fails a2bb2oi_1, whose samples are limited by different arc states. At each sample's own Vmin the inverting B1 and B2 arcs limit 148 and 62 of the 256, and the non-inverting A1_N and A2_N arcs 27 and 19 (a probe of this work on the same run). The transistors that decide Vmin differ between these, and so does the meaning of the lobe that folds a pair, so one plane explains less than half of the variance and puts the sample of highest Vmin at the centre. The study takes its reach along the local gradient of the limiting arc state's lobe margin at the worst sample instead, which is not built and stands with the study in signoff/pending. buf_8's 44 coordinates leave a plane over 256 samples little to fit with, and it explains 0.45 of the variance. mux2i_1 and xnor2_1 are limited by arc states of both senses too, and the exchange of a pair's instances does not move the lobes of a non-inverting loop, so their planes leave a third to a half of the variance unexplained.

The stage was timed in this work's runs with ``CAVMIN_JOBS=2 taskset -c 2,3 python -m cavmin --build BUILD vmin inv_2 nor3_1``, on the same device tables, with the compiled solver's cache already built where there is one. Every Vmin, worst sample, per-sample Vmin and reach came out the same in all three runs.

.. list-table:: Time of the Vmin stage on 2 cores (this work's runs)
   :header-rows: 1

   * - Source
     - Wall time
     - inv_2 CPU s, solver and ngspice
     - nor3_1 CPU s, solver and ngspice
   * - 2c6aee9
     - 584 s
     - 138 and 33
     - 595 and 274
   * - 65c0c4a, the compiled solver
     - 276 s
     - 30 and 34
     - 87 and 362
   * - 65c0c4a with the changes of this work
     - 157 s
     - 21 and 19
     - 60 and 195

The side-by-side run of the three stages in doc/solver.rst (Stage times) took the stage from 613 s at 2c6aee9 to 129 s at d877e8e, with the same figures to every digit written. The per-sample ngspice search never tests a supply outside its bracket, so the check that the set's Vmin equals the largest per-sample Vmin no longer sees every ngspice margin that is not monotone in supply. The ngspice bisection of the whole reference set still runs from the full range (design review, row 7.8).

With the compiled solver, most of what is left is ngspice's bisection of the reference set, which evaluates every reference sample at the top and at each passing midpoint (453 evaluations for inv_2 and 579 for nor3_1 in one load). In probes of this work, two loads added at most one evaluation at each failing midpoint (458 and 582) and took the worker that runs the bisection from 169 s to 130 s for nor3_1. Taking the guide's curves from the solver's bisection cut the guide's solver time from 6.5 to 3.7 s for nor3_1 and from 1.6 to 0.85 s for inv_2, and starting the solver's bisection over all 256 from the per-sample margins cut it from 21.6 to 12.6 s for nor3_1.

Comparison of schemes
---------------------

``python -m cavmin schemes inv_2 nor3_1`` (``make schemes``, part of ``make all`` and not of CI) finds per-sample Vmin with the solver over 256 plain Sobol pairs and over 256 pairs of the kit's own draws (seed 1), and compares the two distributions by their quantiles and the two-sample Kolmogorov-Smirnov statistic.

.. list-table:: Per-sample Vmin of 256 pairs at tt and 25 °C in mV (``make schemes`` at 8d13855)
   :header-rows: 1

   * - Cell
     - Scheme
     - Median
     - 95 %
     - Largest
     - σ of the pfet shifts
     - KS statistic (p)
   * - inv_2
     - Sobol
     - 130.1
     - 161.3
     - 183.7
     - 12.4
     - 0.078 (0.42)
   * - inv_2
     - kit
     - 131.8
     - 161.9
     - 215.3
     - 14.8
     -
   * - nor3_1
     - Sobol
     - 207.4
     - 234.7
     - 257.5
     - 12.4
     - 0.074 (0.48)
   * - nor3_1
     - kit
     - 210.1
     - 236.4
     - 251.4
     - 14.5
     -

The two schemes give the same distribution within what 256 samples resolve, with the Sobol median 1.7 to 2.7 mV lower. The kit's pfet shifts read back from delvto spread 16 to 19 % wider than the Pelgrom fit. The fit takes the threshold where |I_D| = 100 nA·W/L, near |V_GS| = 0.9 V for the pfet_01v8_hvt, and there a delvto moves the current 12 to 14 % less than an equal gate shift, while at |V_GS| = 0.35 V the two agree within about 4 % (tests/test_kit_draws.py holds the 0.35 V case, and the 1.0 V figure comes from a probe run of this work). The Sobol scheme therefore spreads the pfet about 15 % narrower than the kit does at the biases that decide Vmin. The nfet shifts agree with the fit (32.9 and 32.6 mV against 33.6 mV). doc/results/sampling_schemes_tt_25.csv holds every quantile.

Planted faults
--------------

Two deliberate test bugs guard this part, each a patch under tests/faults/ that ``signoff run`` applies to a copy of the project and listed as a [[fault]] in signoff/cavmin.toml.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch changes
     - Caught by
   * - pelgrom_width_only
     - σ = A_VT/√W
     - tests/test_pelgrom.py: σ of the nfet at 0.65/0.15 with A_VT = 10 mV·µm by hand (12.4 mV against 32.0 mV on a planted copy), the test that signoff runs; the sampler's σ there against the threshold spread of 64 tt_mm instances, in the same file, is the check against the kit
   * - bisection_wrong_endpoint
     - a failing midpoint moves hi instead of lo, in the endpoint rule that both searches share
     - tests/test_vmin.py: synthetic failure tests with thresholds at 0.3 and 1.2 V (Vmin 0.0009 V for both on a planted copy), since the solver and ngspice searches share the rule and their agreement cannot catch it
