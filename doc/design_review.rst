Design review
=============

The plan was reviewed before any design work by reviewers who were given only the requirements and the plan. Each finding below is a failing case that they worked through the plan, with the fix now in the plan. A second set of cases came from a later reading of the plan and the specification, in which nothing was simulated; each of those was checked here with the shortest run that shows it, or, where its part is not built yet, carried as a rule in that part's row of signoff/pending. The last column names the test or run that covers the case, or the row of signoff/pending that stands for it until its part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Taking the noise margin as −min Z and max Z over the whole rotated curve stays positive after the lobes vanish. inv_2 at 0.15 V under the default gmin has a loop gain of 0.71 and one crossing, yet gives +23.6 mV, so every bisection would end near 1 mV.
     - high
     - Split Z at the middle crossing, take each lobe's extremum on its own side, and give a side without a lobe its most negative signed Z, so the margin turns negative where bistability is lost.
     - tests/test_margins.py (gain below 1, one lobe gone, both rotation senses, lobes in both orders)
   * - 2
     - Yosys cannot map any design onto the six study cells alone, since none is a two-input gate, so the comparator, timed path and SDF could never pass.
     - high
     - Characterise nand2_1 and nor2_1 with the same flow and write them into the Liberty.
     - plan:cell:nand2_1, plan:cell:nor2_1, plan:yosys_map
   * - 3
     - ngspice's default gmin of 1e-12 S carries more current than the pfet_01v8_hvt channel at 0.2 V, and moves inv_2 at 0.15 V from bistable to monostable.
     - high
     - ``.option gmin=1e-15`` in every deck and in signoff's [spice] options, and solver gmin stepping that ends at zero.
     - tests/test_decks.py, tests/test_config.py, tests/test_gmin.py (0.048 mV on VM and 0.072 mV on SNM at 0.15 V)
   * - 4
     - Truncating the normal at ±kσ leaves every level near 3.5σ with 4096 points, so 4σ and 5σ agree within about 1 mV.
     - high
     - Scale the shifts by k/q_N so that each level reaches ±kσ, and report the reach of the worst sample.
     - tests/test_vmin.py (each axis and the diagonal of the scaled set at 3, 4 and 5σ, with 256 and 4096 points); the reach columns of ``python -m cavmin vmin`` at 3σ; the study's reach column under plan:study
   * - 5
     - Kit draws read back from delvto carry a fixed −14.0 mV on every pfet_01v8_hvt, and a positive delvto strengthens a PMOS.
     - medium
     - ΔV_T = delvto − delvto_tt for the NMOS and its negative for the PMOS.
     - tests/test_kit_draws.py (all-zero shifts with MC_MM_SWITCH = 0, the read-back shifts of one inv_2 pair against the drain current of each tt_mm instance, the sign rule on unequal values)
   * - 6
     - Cubic interpolation of asinh(I_D) on a 10 mV V_DS grid rings near V_DS = 0 and gives a negative output conductance between 15 and 23 mV.
     - high
     - Interpolate G = I_D/(1 − exp(−V_DS/U_T)) as asinh(G/1 fA), with 2 mV V_DS steps below 0.2 V.
     - ``python -m cavmin tablecheck`` in ``make dc`` (200 points a device, 50 below 50 mV, and dI/dV_DS on every V_DS line); tests/test_tables.py
   * - 7
     - V_GS stopping at 1.90 V puts the strongest 5σ samples outside the tables at the 1.80 V hi test.
     - high
     - V_GS from −0.40 to 2.10 V, and a lookup outside the grid raises with the case named.
     - tests/test_tables.py (a lookup just past each end of each axis), tests/test_solver.py (a solution off the tables raises), tests/test_failure.py (the strongest nfet of the 5σ set of 4096 inv_2 pairs, 190 mV or 5.7σ strong, at 1.80 V)
   * - 8
     - The ngspice Vmin reference in CI costs 17 to 64 CPU minutes, not the 3 budgeted.
     - high
     - A 64-sample reference set, samples worst first, about 40 sweep points across the transition.
     - ``python -m cavmin vmin`` in ``make vmin``, which prints the CPU seconds of each engine; .ci/run prints each step's wall time
   * - 9
     - The full-build ngspice reference on all 4096 samples would take days.
     - medium
     - The same 64-sample reference set per cell, temperature and level.
     - plan:study
   * - 10
     - LVF and its σ/μ reference need about 24 and 29 CPU minutes, and the Pelgrom fit had no budget line.
     - high
     - LVF for inv_2 only in CI, reference points in the same per-seed deck, a Pelgrom line of about 3 minutes.
     - plan:lvf; the Pelgrom fit runs in ``make dc`` (88 s of ngspice CPU in one run of this work)
   * - 11
     - σ/μ interpolated off a 3 × 3 LVF grid misses 0.02 because σ/μ bends along the slew axis, and two independent 128-sample sets differ by about 0.1.
     - high
     - LVF on the full slew index with three loads, seeds only through ``.option seed``, no ``reset`` in a sample deck.
     - plan:lvf, plan:sigma_check; tests/test_kit_draws.py (delvto equal in a deck without analysis and a biased deck with ``op`` of the same seed)
   * - 12
     - The ntv supply gate had no Vmin input in CI.
     - medium
     - The gate reads the committed study table and fails on a missing row.
     - plan:ntv_supply
   * - 13
     - Shifting each device kind by ±150 mV spans seven decades of PBF and puts the closed-form VM below 0 V for a quarter of the samples.
     - medium
     - Sample log10(PBF) over −3 to +2 and report errors in mV, and in percent only where VM ≥ 0.1·VDD.
     - plan:balance
   * - 14
     - A non-inverting arc can cross y = x three times (buf_8 at 0.2 V), so "the crossing" does not define its VM.
     - medium
     - VM is the crossing where the slope exceeds 1.
     - tests/test_margins.py (crossings at 13, 76.5 and 149 mV of 0.2 V)
   * - 15
     - Counting crossings to find the middle one breaks under mismatch, because a stable crossing can fall just outside the common u range of the two curves. inv_2 at 0.40 V with one 3σ sample then reads a healthy loop of +113 mV as −113 mV, and both engines share the error. This case was found after the review by a probe of two mismatched inv_2 instances.
     - high
     - u_m is the rise of Z through zero, found without counting; the rise with the largest min(S1, S2) where Z rises more than once; a 1 µV dead band on sign changes; a lobe ends at the next crossing or at the end of the common range.
     - tests/test_margins.py (left stable crossing outside the range, µV wiggle at a rail), tests/test_snm_mismatch.py (sample 1 of the 3σ set changes sign once between 0.05 and 0.80 V on both engines)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or finding here
     - Covered by
   * - 2.1
     - The σ/μ check compares the library with the very draws it was built from, so it measures interpolation only. A second set of 128 seeds can differ by about 0.1 at fast slews, five times the bound.
     - high
     - Not built yet. The rule is carried with the check: the same-seed comparison stays as the interpolation check, and the full build also gates 0.02 against an independently seeded set, with more samples until it holds.
     - plan:sigma_check
   * - 2.2
     - nand2_1 and nor2_1 would carry no LVF while mapped designs use them heavily, so statistical timing of a mapped path is optimistic and no row sees it.
     - high
     - Not built yet. The rule is carried with LVF: every delay arc of the ntv Liberty carries LVF tables, and the σ/μ check fails on an arc without them.
     - plan:lvf
   * - 2.3
     - Leakage simulated at gmin 1e-15 would be mostly gmin current at ss_n40C_1v28, and sign-off's own leakage runs use the same gmin.
     - medium
     - Did not hold as stated. Operating points of inv_2 and nor3_1 in every input state from gmin 1e-12 down to 1e-20 (doc/results/gmin_leakage.csv) put gmin at no more than 11.3 % of the VPWR leakage at ss_n40C_1v28 and 1.6 % at ntv, where it flows as gmin times VDD per reverse-biased junction. In output-low states at ss_n40C_1v28 the VPWR current is below what ngspice resolves and the leakage flows from VPB, so the leakage stage will sum all supplies and lower gmin until a tenfold cut moves each state by under 2 %.
     - plan:leakage; tests/test_leakage.py
   * - 2.4
     - Leaving out one missed arc while keeping its cell makes OpenSTA drop the paths through that arc without a word.
     - high
     - Held. With the A to Y group of nor3_1 removed from the ntv Liberty, OpenSTA 3.1 read the file without a warning, found no path from a through inv_2 and nor3_1 to y, and timed y at 39.6 ns through B and C instead (a one-off run, not kept). Fixed: a cell any of whose tables misses a bound is left out of that corner's Liberty whole, and each of its misses is listed with its measured error.
     - tests/test_library.py; ``python -m cavmin listed`` in ``make lib``
   * - 2.5
     - When two crossings of a mismatched butterfly merge, the signed margin jumps from about zero to minus the far lobe's height, so solver and ngspice can differ by tens of millivolts between supplies 1 mV apart.
     - high
     - Fixed: where one crossing remains, the lost lobe takes the surviving extremum of Z where its crossings merged (a valley left of the fall or a peak right of it).
     - tests/test_margins.py (a mismatched pair just before and just after the merge, +10 µV and −10 µV)

Review of the built characterisation
------------------------------------

Building the characterisation changed the plan in five places: two transients a point, one per input edge, each from its DC operating point; a time step tied to a first-pass delay and slew; midpoint refinement to a tighter target for two rounds; a cell left out whole when any table misses; and pin capacitance from a whole transient's input charge. A reviewer given only the requirements, the plan and doc/characterisation.rst worked cases through these with short ngspice runs and reported rows 3.1 to 3.7. Row 3.8 came from a path timed on the built ntv library.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 3.1
     - Judged table by table at the kit's index points, the falling tables of ss_n40C_1v28 lie more than 25 % from the kit's (inv_2 cell_fall 25.9 %, nor3_1 cell_fall 25.4 to 29.0 %), while the rising tables lie 6.5 to 20.3 % away. One inv_2 point (16.1 ps against the kit's 26.9 ps at 10 ps and 0.5 fF) was checked with a hand-written deck, so the tables are right for this netlist and these models.
     - low
     - None. The bound is on the median over all of a corner's entries, which sign-off takes at 18.5 % over 1672 entries. The distance of the falling tables is a risk for cells added later and is stated in doc/characterisation.rst.
     - signoff reference
   * - 3.2
     - A transient that starts from the DC operating point gives nor3_1 a slower output rise than one that follows an earlier edge, because the pfet stack's inner nodes keep charge: 655 ps against 557 ps after a 1 ns pulse at ss_n40C_1v28 with 0.5 fF and 10 ps, and 51.6 ns against 41.1 ns after a 20 ns pulse at ntv. A fresh simulation that reaches the state through a short history can find the delay faster than the table, by 20 % after the 20 ns pulse at ntv and by more after a shorter one.
     - medium
     - None. The DC start is the steady state after any history and the slowest start, so the library holds the slow, history-free figure, as the slowest side state rule asks. Sign-off passed every sampled nor3_1 point; the case is named here and in the reference manual.
     - tests/test_start_state.py
   * - 3.3
     - The refinement target of 3 % is not met after two rounds: the largest share of the bound left at a midpoint is 0.75 (nor3_1 at ntv), while a tight-tolerance re-simulation moved grid points by up to 0.21 of it.
     - medium
     - None in the limit; the bound of 5 % or 2 ps still decides and holds with a quarter of it to spare. The reference manual states the figures instead of claiming that the target is always met.
     - doc/results/grid_CORNER.csv
   * - 3.4
     - The kit's 7 × 7 grid at ss_n40C_1v28 misses 5 % between points (inv_2 rise_transition by 8.2 %), so the written grid is larger than 7 × 7.
     - medium
     - The written grid adds points and keeps every kit index value, so sign-off compares at the kit's own points.
     - tests/test_samples.py; signoff reference
   * - 3.5
     - An output that crosses 50 % before its input did raised "never completes" instead of giving a negative delay.
     - low
     - Fixed: the output crossing is searched from the start of the transient and only a slew must be positive.
     - tests/test_measure.py
   * - 3.6
     - The input charge of nor3_1 is not purely a function of the start and end states, since an inner node of the pfet stack settles after the output (2 % between 20 ns and 100 µs at ntv).
     - low
     - The reference manual says so; the own capacitance check bounds it at 5 % and finds at most 1.4 %.
     - doc/results/capacitance_CORNER.csv
   * - 3.7
     - The time-point limit was counted only in the written waveform, after the run.
     - low
     - Fixed: a transient whose stop time over its step would pass half the limit is refused before it runs.
     - tests/test_characterise.py
   * - 3.8
     - A chain of inv_2 and nor3_1 timed on the ntv library with a falling input misses the path bound of 10 %, because a real driver's output is not the tables' linear ramp.
     - high
     - None yet.
     - plan:timed_path

Review of the device tables and the DC solver
---------------------------------------------

Building the device tables and the DC solver changed the plan in six places: a junction current table beside the channel current, V_BS planes every 50 mV, Newton iterates clamped onto the tables with only the solution looked up strictly, every point of a transfer curve solved in one batch from mid-supply, gmin stepping only for the cases that plain Newton misses, and the rules for a loop without a rise. A reviewer given only the requirements, the plan and doc/solver.rst worked cases through these, most of them with short ngspice and solver runs, and reported rows 4.1 to 4.7. Row 4.8 was found while building.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 4.1
     - mux2i_1 found no operating point with S at 0.756 V (A0 = 0, A1 = 1, VDD 1.8 V), even through gmin stepping. One scale on the whole Newton step let a node pinned at 0 V and pushing outward shrink every other node's step below 1 % for 50 iterations, so the Vmin search's first test at 1.8 V would crash for that cell.
     - high
     - Fixed: each node's step is limited to 0.1 V on its own.
     - tests/test_solver.py (this case against ngspice)
   * - 4.2
     - At 401 points a curve the CI Vmin step needs about 16 to 25 CPU minutes of solver time and about 23 of ngspice, against 2 in the budget, which takes CI near its 60 minutes on 2 cores.
     - high
     - Fixed: the solver's failure test sweeps 101 points a curve and the ngspice test 40, where the reviewer found VM within 0.04 mV and SNM within 0.05 mV of 4001 points from 0.10 to 0.30 V.
     - ``python -m cavmin vmin``; tests/test_failure.py (ngspice at 40 points against the solver at 101)
   * - 4.3
     - A loop that had lost a lobe whose remnant lay beyond the end of the common range took the healthy lobe's height on the other side, so its margin fell with rising supply and then jumped (inv_2, sample 1 of the 5σ set: −58.4 mV at 0.19 V, +0.8 mV at 0.20 V). Both engines share the value, and the screen and the worst-first order would read it.
     - medium
     - Fixed: where Z is still moving towards zero at the end of the range, the end sample stands for the lost extremum.
     - tests/test_margins.py (a lost peak past the end, a lost valley before the start), tests/test_snm_mismatch.py (that sample from 0.16 to 0.21 V)
   * - 4.4
     - One call held every point of every curve, about 0.7 MB a curve for inv_2, so 8192 curves of a study step would need 6 GB for inv_2 and 9 GB for nor3_1.
     - medium
     - Fixed: blocks of 50,000 points. 1024 curves of nor3_1 peaked at 703 MB with the tables loaded (one run of this work).
     - tests/test_solver.py (a split batch gives the same curves)
   * - 4.5
     - The current below V_DS = 2 mV in strong inversion was up to 17 % high (nfet_01v8 at V_GS 1.8 V, V_DS 0.2 mV), because BSIM4's gds at V_DS = 0 is 22 % above I/V_DS. The check passed because its seed put only two points in that interval.
     - medium
     - Fixed: the V_DS = 0 line comes from a sweep at 10 µV, and 10 check points a device lie in the first interval with V_GS above 0.8 V.
     - ``python -m cavmin tablecheck``; tests/test_table_check.py
   * - 4.6
     - The model hash covered only the deck's own lines, and gmin, grid and ngspice version were not compared, so a table made before a kit update or before the V_BS change would be reused.
     - low
     - Fixed: the hash covers every model file reached through nested includes, and a table whose gmin, grid or ngspice version differs is made again.
     - tests/test_model_deck.py, tests/test_tables.py
   * - 4.7
     - The speed figures of doc/solver.rst disagreed with the benchmark's own table in doc/results.
     - low
     - Fixed: the table in doc/solver.rst names the run that made it.
     - doc/solver.rst
   * - 4.8
     - The plan holds that the Vmin figures leave junction leakage out because the kit netlists give no junction areas. BSIM4 in ngspice still gives about 10 fA from drain to body, as much as an off nfet_01v8 carries at 0.10 V (9.7 fA), so a solver without it would disagree with ngspice at low supply.
     - high
     - Fixed: the tables hold the junction current against the body-to-terminal voltage, and the solver adds it at every drain and source.
     - ``python -m cavmin tablecheck`` (junction column); ``python -m cavmin agreement``

Review of the Vmin search
-------------------------

Building the Vmin search changed the plan in five places: an ngspice search driven through ngspice's pipe so that one load serves it, the input of each ngspice curve placed in three segments across a window taken from the solver's curve, the solver's set search ranked by per-sample Vmin in chunks of 16, a reference set filled with the lowest-numbered samples, and a reach figure folded by the limiting lobe. A reviewer given only the requirements, the plan and doc/vmin.rst worked cases through the built search, most of them with short solver and ngspice runs, and reported rows 5.1 to 5.9. Row 5.10 was found while building.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 5.1
     - The reach of the worst sample along the gradient of a plane of per-sample Vmin over z cannot show the level. A loop's Vmin is unchanged when its instances are exchanged and grows with their difference either way, so the plane explained a third of the variance, and inv_2's sample of highest Vmin read 0.90σ although it has the largest instance difference of the set.
     - medium
     - Fixed: each pair is folded so that the same lobe limits every sample before the plane is fitted.
     - tests/test_vmin.py (a V-shaped Vmin in both instance orders), tests/test_failure.py (exchanging the instances flips the limiting side); ``python -m cavmin vmin``
   * - 5.2
     - The Vmin step costs about ten times its budget line: 9 min 12 s of wall time on 2 cores in the reviewer's run, nearly all nor3_1 (248 s of solver CPU for per-sample Vmin of 256 pairs, 140 s for the set search, 222 s and 164 s of ngspice for the per-sample and set searches). The basis of the budget leaves out the solver and every passing midpoint's full set of samples. CI stays under 60 minutes, with less room.
     - medium
     - Partly fixed: the searches go to the workers longest first, and the per-sample ngspice search is split among them. Not done: starting the ngspice per-sample search from the solver's bracket, and reusing the solver's curves in the guide. The measured times stand in doc/vmin.rst.
     - .ci/run step times; the CPU seconds that ``python -m cavmin vmin`` prints
   * - 5.3
     - The recorded worst sample depends on the order of the failure test: ngspice records the first failing sample in the solver's order, and the solver the least margin in its first failing chunk, which need not be the sample of highest Vmin where slopes differ.
     - low
     - No change to the search. doc/vmin.rst states what the worst sample is for each engine.
     - tests/test_vmin.py (least margin in a chunk in three orders, a first failing chunk stops the run)
   * - 5.4
     - Nothing compared the set's Vmin with the largest per-sample Vmin, although a difference is the only sign of a margin that is not monotone in supply.
     - low
     - Fixed: the stage raises where the two differ, for the solver over all samples and over the reference set and for ngspice.
     - tests/test_vmin.py (a sample that fails only between 0.66 and 0.69 V parts the two searches)
   * - 5.5
     - Only the set's Vmin was held to 10 mV, so a solver optimistic on a few samples outside its 16 worst could pass.
     - low
     - Fixed: the per-sample Vmin of every reference sample is held to 10 mV as well.
     - tests/test_vmin_check.py (errors just past 10 mV either way)
   * - 5.6
     - The ngspice point placement depends on the solver's curve. The reviewer found the 40-point SNM within 0.09 mV of 401 points at each sample's Vmin, and a guide wrong by up to 200 mV moved it by 0.4 mV. doc/vmin.rst said the window spans most of the range near Vmin, where it spans 22 to 45 % of VDD.
     - low
     - The sentence is corrected.
     - tests/test_failure.py (ngspice at 40 points against the solver at 101)
   * - 5.7
     - A stopped ngspice would block the session's read for ever. A killed ngspice, a garbled command, a sweep of zero step and a write without a plot all raise.
     - low
     - None: limits are counts, not seconds, and CI's own time limit ends such a run.
     - tests/test_runner.py (error lines, an ngspice that has quit, a deck that does not load)
   * - 5.8
     - No test held a Sobol value, so a change of scipy's seeding would silently change every sample set and figure.
     - low
     - Fixed: the first pair of the plain inv_2 set is pinned.
     - tests/test_vmin.py
   * - 5.9
     - Row 7 of the first review and the test comment put the strongest nfet of the 5σ set at −5.0σ. It is 190 mV, 5.7σ, and asks V_GS = 1.99 V, inside the 2.10 V tables (a2bb2oi_1 at 256 pairs and 5σ reaches 2.02 V).
     - low
     - Both are corrected.
     - tests/test_failure.py
   * - 5.10
     - The kit's pfet shifts read back from delvto spread 16 to 19 % wider than the Pelgrom fit, because the fit takes the threshold at |I_D| = 100 nA·W/L, where a pfet_01v8_hvt delvto moves the current 12 to 14 % less than an equal gate shift, while at |V_GS| = 0.35 V the two agree within about 4 %. The Sobol scheme therefore spreads the pfet narrower than the kit does at the biases that decide Vmin.
     - medium
     - None in this work: the plan fixes how A_VT is fitted. The comparison of schemes reports it, with the Sobol median Vmin 1.7 to 2.7 mV below the kit's.
     - ``python -m cavmin schemes``; doc/results/sampling_schemes_tt_25.csv

Review of the transient solver
------------------------------

Building the transient changed the plan in five places: overlap and junction charges beside the channel charges of the tables, found from ngspice ramps; V_BS planes in forward bias to +0.40 V; a table check bound for the junction current under forward bias; a limit on how far a node moves in one step; and a node held at the iterate limit counted as a failed step. Rows 6.1 to 6.5 were found while building. A reviewer given only the requirements, the plan and doc/solver.rst worked cases through the built transient, most of them with short solver and ngspice runs on commit 93f2e58, and reported rows 6.6 to 6.13.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 6.1
     - The terminal charges of a DC sweep hold the channel alone, since BSIM4 adds its overlap and junction charges only where it integrates charge. The gate-to-drain capacitance of the swept nfet_01v8 was 0.0003 fF against 0.160 fF from an ``ac`` run, and the first transients of inv_2 came out 5 to 13 % fast.
     - high
     - Fixed: the tables carry the overlap charge against V_GD and the junction charge against V_DB from slow ngspice ramps, and the transient adds them.
     - tests/test_extrinsic.py; the planted fault channel_charges_only
   * - 6.2
     - A transient pushes a node past its rail and biases a body forward, which the tables did not reach. inv_2 at 0.70 V with 0.5 fF and the fastest input overshoots to 0.95 V. A straight extension of the last reverse plane put the subthreshold current 14 % low at +0.20 V.
     - high
     - Fixed: V_BS planes to +0.40 V, 25 mV apart in forward bias, and the table check draws 40 forward points with their own seed, leaving its 200 reverse points as they were.
     - ``python -m cavmin tablecheck``; tests/test_table_check.py
   * - 6.3
     - Under forward body bias ngspice's junction current grows with the channel current (64 % above the table's at V_BS = +0.31 V with 123 µA in the channel), so the 1 % junction bound failed at 4 of the 40 forward points. A reverse-bias point of a wider draw also read 1.02 of the bound at V_GS = 2.09 V, where the junction current changes by 1 % with the gate.
     - medium
     - Under forward bias the junction current is held to 1 % of itself or 1e-6 of the channel current, whichever is larger. The reverse points and their bound are unchanged, and the gate dependence of 1 % stands as a named weakness of a table in V_BD alone.
     - tests/test_table_check.py (the least bound just inside and past, both orders)
   * - 6.4
     - With the truncation error alone a step across the slowest edge could be 1/20 of its 2.3 µs ramp, and the linear interpolation of the measurement put inv_2's delay 3.6 % early.
     - medium
     - Fixed: no node moves more than 1 % of VDD in one step.
     - ``python -m cavmin transient``
   * - 6.5
     - With an iterate limit of 0.20 V, inv_2 with no load and a 0.2 ns input at 0.70 V held its output at the limit, and Newton converged there at ever shorter steps down to 1e-18 s instead of failing.
     - medium
     - Fixed: a node held at the limit fails the step, and a step below 2^−24 of the shortest segment is refused.
     - tests/test_transient.py (a node held at the limit, the smallest step)
   * - 6.6
     - A delay near zero fails the 5 % bound on a correct solver. inv_2 at 1.80 V with the middle load and a 7.60 ns input gives 0.815 ps against 0.925 ps, −11.8 % from 0.11 ps. The committed 1.80 V points pass because of where the index falls, and the index is rebuilt in every CI run.
     - medium
     - None in this work: the bound of the requirements is 5 % on delay. The char stage is deterministic, so the index does not move between runs of the same code. A floor such as the Liberty's 2 ps is a change for the plan's bound table.
     - ``python -m cavmin transient`` at the committed points
   * - 6.7
     - The stage has no line in the CI budget and the solver is slower than ngspice on a transient, 4 to 7 s of CPU for a single case against 0.3 to 1.0 s, and 53 s against 10 s for a batch of 162 nor3_1 cases. The solver batches run one after another.
     - medium
     - The measured times stand in doc/solver.rst and in the closing note. Not done: spreading the solver's batches over the workers and making the table lookups cheaper.
     - ``python -m cavmin benchmark``; .ci/run step times
   * - 6.8
     - A real overshoot beyond the 0.40 V reach is refused: inv_2 at 0.80 V with no load, the fastest input and 5σ shifts overshoots by 0.419 V in ngspice, and the solver refuses the step blaming Newton.
     - low
     - The refusal now names the node held past the rail. No load and 5σ lie outside the comparison points, and the written library's least load is 0.5 fF.
     - tests/test_transient.py (a node held at the limit)
   * - 6.9
     - The junction charge axis ends at V_DB = 1.90 V while the grid allows 3.7 V, and a lookup between went on along the end slope, 4.3 % (nfet) and 8.3 % (pfet) of C_gg off at V_DB = 3.7 V. The overlap past its −1.90 V end stays within 0.04 % of C_gg.
     - low
     - Fixed: a strict lookup past the junction axis raises. The overlap goes on along its end slope. Neither end is reached by these cells, whose bodies sit at the rails.
     - tests/test_transient.py (a lookup past the junction axis)
   * - 6.10
     - The truncation error never set the step, and a case's figure depended on its batch by 0.18 % (58.971 ns alone, 58.866 ns in its batch of 54). The error bound took the node's charge, whose zero is arbitrary.
     - low
     - The bound now takes the node's capacitance times VDD. The batch dependence follows the move limit and stays far inside 5 %.
     - ``python -m cavmin transient``
   * - 6.11
     - Only 7 of the 8 samples differed, because the signs are drawn for pairs and the first instances of two pairs coincide.
     - low
     - Fixed: the samples are the first eight distinct instances of the fixed pairs.
     - tests/test_transient_check.py (a repeated instance is skipped)
   * - 6.12
     - The planted fault channel_charges_only was caught only at the table. The same fault placed in the transient's own charges passed tests/test_extrinsic.py and was caught only by the hand case (−2.3 % on a 1 % bound).
     - low
     - Fixed: the same error in the transient's own charges is planted as a second fault, transient_channel_charges, whose command runs the hand case. The hand case cannot catch the first fault, whose integral takes the same table charges as the solver.
     - signoff/cavmin.toml (channel_charges_only, transient_channel_charges)
   * - 6.13
     - ngspice's step of 1/400 of the window could hide a solver error. A step of 1/4000 moved ngspice's delay by at most 0.08 % at the worst point.
     - none
     - None needed.
     - the reviewer's run

Review of the solver's speed
----------------------------

Making the solver the fast engine of the plan changed it in six places: the Newton iteration, the table lookups and the nodal equations of both the DC and the transient solver moved into a compiled kernel (numba), the points of a curve start from the points before, the transient's batches run in a pool of workers, the ngspice loads of the DC agreement are dealt out in turn and shared by the arc states, the ngspice per-sample Vmin search starts from the solver's last interval and widens it until ngspice confirms it, and one benchmark stage measures both engines and projects the study's cost. Rows 7.1 to 7.9 were found while building. Rows 7.1 and 7.2 are rows 16 and 17 of the plan's own review. A reviewer given only the requirements, the plan, doc/solver.rst and the Vmin search's part of doc/vmin.rst worked cases through the changes at commit d877e8e, most of them with short solver and ngspice runs, and reported rows 7.10 to 7.21.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 7.1
     - The study's cost was not counted item by item, and at the plan's evaluation costs it cannot meet its limit of 4 hours on 8 cores.
     - high
     - The benchmark stage projects the study from evaluation costs measured in the same run, item by item and cell by cell, with the four unbuilt cells scaled by transistors and arc states. The projection still misses the limit, mostly on the ngspice reference and on the screened bisections counted at their upper bound, and the miss stands in signoff/pending.
     - ``python -m cavmin benchmark`` (doc/results/study_projection.csv); plan:study_time
   * - 7.2
     - CI was over its budget on its own figures, and printed only the time of ``make test`` as a whole.
     - high
     - ``make test`` prints the wall time of each target it runs and ``.ci/run`` that of each step. doc/ci.rst holds the budget table with the figures of a measured run.
     - .ci/run step times; doc/ci.rst
   * - 7.3
     - numba counted references on every array of the packed tables at each call of a lookup, which cost more than the lookup itself (1.1 µs for one current lookup against 0.18 µs without it).
     - medium
     - Fixed: the kernel is compiled without reference counting, its work buffers come from Python, and the small helpers are inlined.
     - ``python -m cavmin benchmark``
   * - 7.4
     - Building the patches of the four charges takes about 10 s a process, which every DC stage paid although only the transient reads the charges.
     - medium
     - Fixed: the charges are packed only for the transient, and a cell packed without them reads NaN charges, so a missing pack cannot pass unseen.
     - tests/test_kernel.py (a table without its extrinsic charges)
   * - 7.5
     - numba checks a cached kernel against the file that defines it alone, so a transient kernel in transient.py kept the lookups of an older kernel.py after an edit of kernel.py.
     - medium
     - Fixed: every compiled function sits in kernel.py.
     - none beyond the layout; a clean clone compiles afresh
   * - 7.6
     - The DC agreement stage is bound by ngspice, whose 401-point sweeps at 0.10 to 0.20 V take 25 to 50 Newton iterations a point (19,662 iterations for one sweep of nor3_1 at 0.20 V). At 2c6aee9 they took about 57 s of the stage's 84 s on 2 cores, so a faster solver alone cannot make the stage twice as fast.
     - medium
     - The ngspice loads are dealt the cases in turn, so that each gets its share of the slow low supplies, and the arc states of a cell share one pool. The stage is 1.5 times as fast, not twice, and the miss stands in signoff/pending. ngspice's own options were left as they are, because the agreement figures are taken against ngspice as it stands.
     - the side-by-side stage run of this work; plan:dc_agreement_speed
   * - 7.7
     - A Jacobian that is exactly singular made the numpy Newton fall back on least squares. The kernel has no such fallback.
     - low
     - The kernel leaves such a case unconverged, so that gmin stepping takes it in the DC solver and the step is cut in the transient. No test builds a singular case, as none has been seen.
     - none
   * - 7.8
     - The ngspice per-sample search from a bracket can give another answer than the full bisection where a margin is not monotone in supply, as it never tests the supplies outside the bracket: a sample that fails in a window above the solver's Vmin, or passes in a window below it, is reported within the bracket.
     - low
     - None: the ngspice bisection of the whole reference set still runs from the full range, so such a window is caught by the consistency check wherever it holds one of that search's midpoints. The case is held by a test that names it.
     - tests/test_vmin.py (test_a_window_of_failure_at_the_guess_is_what_the_bracket_finds)
   * - 7.9
     - Compiling the kernels takes about 20 s (DC) and 30 s (transient) in a fresh clone, once per clone, which a stage's first run pays.
     - low
     - The kernels are cached beside the module, and the transient's node charges and bounds check are compiled as functions of their own rather than inlined, which cut its compile time from about 50 s.
     - .ci/run step times
   * - 7.10
     - The transient benchmark took ngspice's settings from the comparison stage, which runs each case to 1.5 times the solver's settling time in steps of 1/400 of it to leave no doubt. With 1.05 and 1/200 ngspice moved delay and slew by at most 0.02 % and 0.12 % and ran in about half the time (inv_2 17 against 37 to 45 ms a sample), so the benchmark did not give ngspice its best form and the ratio flattered the solver.
     - medium
     - Fixed: the benchmark runs ngspice to 1.05 times the settling time in steps of 1/200 of it, and the figures were measured again.
     - ``python -m cavmin benchmark`` (doc/results/benchmark.csv)
   * - 7.11
     - The committed projection came from a tree before the bracketed ngspice search, and its text still counted 12 ngspice evaluations a sample where the code counts 2.2.
     - medium
     - Fixed: the projection was made again by the benchmark at the commit that holds the code, and the text says what it counts.
     - ``python -m cavmin benchmark`` (doc/results/study_projection.csv)
   * - 7.12
     - Building a cell's lookups was timed in neither engine's figure, 3.8 s for the current patches and 12.9 s for the charge patches, while ngspice's load stayed in its own.
     - low
     - Fixed: the solver's warm-up column includes the building of the cell.
     - ``python -m cavmin benchmark``
   * - 7.13
     - A case whose shift is not a number came back from the DC kernel as converged, with NaN node voltages that the grid check let pass, as comparisons with NaN are false. transfer() refuses such input, so only a direct call of newton() or solve() reached it.
     - low
     - Fixed: a step that is not a number never converges, and a solution that is not a number raises.
     - tests/test_kernel.py (a case that is not a number)
   * - 7.14
     - A constant that the transient kernel took from the tables module was frozen into its cache, which numba does not invalidate when that module changes.
     - low
     - Fixed: the edge of the grid reaches the kernel as an argument.
     - none beyond the layout
   * - 7.15
     - The test of curves solved from the points before could not fail on a warm start that was never taken, because every start reaches the one operating point of a static gate. A start of VDD less the point before passed it.
     - low
     - Fixed: the kernel counts its iterations, and a test holds the chained curves of nor3_1 below three quarters of the iterations from mid-supply (3.7 against 8.2 a point).
     - tests/test_kernel.py (test_curves_from_the_points_before_take_fewer_iterations)
   * - 7.16
     - The bracket of the ngspice per-sample search weakens the check that the set's Vmin equals the largest per-sample Vmin, as row 7.8 says.
     - low
     - The same as row 7.8. doc/vmin.rst states the check that is lost.
     - tests/test_vmin.py
   * - 7.17
     - With several ngspice loads, a failing midpoint counted only the samples up to the failure, although every load had evaluated one.
     - low
     - Fixed: every sample that a load evaluated counts.
     - tests/test_failure.py (the evaluations of a run over several loads)
   * - 7.18
     - The cost of an unbuilt cell scaled by transistors and arc states understates xnor2_1, whose five unknowns cost more: it measured 15.2 to 18.1 ms an evaluation against 13.7 to 15.5 ms scaled, about 1.3 CPU hours over the study. mux2i_1 could not be measured, because the margin code raises on sample 24 at 0.25 V ("no function v(u)"), at 2c6aee9 too.
     - low
     - None here: the requirements ask for the scaled estimate until the cells are built. The understatement is named beside the projection, and the mux2i_1 failure stands in signoff/pending with the cell.
     - doc/solver.rst (Projected cost of the study); plan:solver_cells
   * - 7.19
     - A case's transient figures depend on its batch, which shares one time grid: alone instead of in its batch of 128, a delay moved by up to 0.05 % and a slew by up to 0.23 %.
     - low
     - None needed today, as the batches of the comparison are unchanged. doc/solver.rst states that a change of the batches needs a new baseline.
     - doc/solver.rst (Transient speed)
   * - 7.20
     - The projection assumes what the study will only partly have: a bracket needs a solver per-sample Vmin, which the study has for its 1024-sample prefix alone, and one chunk at each failing step needs all N samples ranked worst first.
     - low
     - None here, as the study is not built. The assumptions are stated beside the projection, and the study must rank its samples by their margins at the last passing supply and search the reference samples outside the prefix with the solver first.
     - doc/solver.rst (Projected cost of the study); plan:study
   * - 7.21
     - The benchmark stage never ran in CI, so its measurements could break unseen.
     - low
     - Fixed: a test runs its DC measurement on two pairs of inv_2 and checks the row and the agreement of both engines, never a time.
     - tests/test_benchmark.py

Review of the two-stage cells
-----------------------------

Bringing a2bb2oi_1 and buf_8 onto the solver changed the plan in three places: a cell that the library does not hold yet takes the index of the first pass of its ntv characterisation for the transient comparison, the ngspice runs of that comparison step no longer than 1/50 of the solver's output slew, and CI runs the two cells on the plan's reduced sample, chosen cell by cell on the command line. Rows 8.1 to 8.6 were found while building. A reviewer given only the requirements, the plan, doc/solver.rst, doc/vmin.rst and the README worked cases through the change at commit 210836e, most of them with short solver and ngspice runs, and reported rows 8.7 to 8.13. Row 8.14 was found after the review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 8.1
     - The DC agreement ran every arc state of a pin in one folder, named by cell and pin. a2bb2oi_1 has three states a pin, whose runs overwrote each other's curves, and the stage stopped on a missing raw file.
     - high
     - Fixed: each arc state runs in a folder of its own, numbered by its place among the cell's states.
     - the DC agreement of a2bb2oi_1 in ``make test``
   * - 8.2
     - The transient comparison took its ngspice steps as 1/400 of the run alone. A fast output under a slow input then fell between a few time points: a2bb2oi_1 from A1_N at 1.80 V with a 40 ns input gave ngspice a slew of 0.386 ns against 0.367 ns in steps ten times finer, and the comparison passed at −4.99 % on a correct solver.
     - medium
     - Fixed: ngspice's step is also held to 1/50 of the solver's output slew. The worst slew error of a2bb2oi_1 at 1.80 V is now −0.03 %.
     - tests/test_transient_check.py (the step of a batch, slews in both orders); doc/results/transient_agreement_tt_25.csv
   * - 8.3
     - The transient comparison reads the ntv index of the cell's characterisation, which a2bb2oi_1 and buf_8 do not have, as the library does not hold them yet.
     - medium
     - The index stage runs the first pass of the characterisation alone and writes its index. A cell's own characterisation takes precedence once it exists. The middle point of the refined index can differ, so the figures move when the cells enter the library.
     - tests/test_transient_check.py and tests/test_characterise.py (the index of the first pass, precedence, a garbled file); plan:cell:a2bb2oi_1, plan:cell:buf_8
   * - 8.4
     - One plane of per-sample Vmin over the folded pairs does not describe a2bb2oi_1, whose samples are limited by four arc states of both senses (B1 148, B2 62, A1_N 27 and A2_N 19 of 256). It explains 0.43 of the variance and puts the sample of highest Vmin at −0.01σ.
     - medium
     - None here: the reach column belongs to the study. It needs the pairs folded and fitted for each limiting arc state, and plan:study says so.
     - doc/vmin.rst (Agreement); plan:study
   * - 8.5
     - The signed margin of a non-inverting loop whose output high falls short of VDD jumps once the remnant of a lost lobe flattens: a2bb2oi_1 A1_N with nominal devices reads −2.27 mV at 0.151 V and −54.2 mV at 0.150 V, as the side then takes its most negative Z at the end of the range. Where the engines differ on whether the remnant is still there, a DC agreement figure can miss by tens of mV on correct curves.
     - low
     - None: the sign changes without a jump (+0.28 mV at 0.152 V), so the searches are unaffected, and no agreement figure has missed. The case is named in doc/solver.rst.
     - tests/test_two_stage_cells.py; the DC agreement of a2bb2oi_1 at 0.10 and 0.15 V in ``make all``
   * - 8.6
     - The plan places buf_8's three crossings of y = x at 0.20 V near 13, 76 and 149 mV. Both engines put them at 0.19, 59.7 and 196.6 mV with nominal devices and gmin of 1e-15.
     - low
     - None: the plan's figures were not reproduced, and the test holds the engines' own.
     - tests/test_two_stage_cells.py
   * - 8.7
     - The 5 mV bound on SNM below 0.5 V was printed and never failed the stage, and it was taken over margins below 0.5 V rather than supplies: a made-up a2bb2oi_1 row at 0.15 V with an SNM error of +8.0 mV passed, and a 1.80 V row with a margin of 0.45 V was reported as the worst below 0.5 V.
     - medium
     - Fixed: an SNM error past 5 mV at a supply below 0.5 V is a miss, and the worst below 0.5 V is taken over supplies.
     - tests/test_solver_check.py (just inside and past 5 mV at 0.30 and 0.49 V, a margin below 0.5 V at 1.80 V, VM at a low supply)
   * - 8.8
     - The jump of row 8.5 lies within a few µV of supply, and the engines can stand on either side of it: at 0.15025 V the solver reads −3.79 mV and ngspice −53.63 mV on curves whose output highs differ by 0.03 mV, while both read about −53.7 mV at 0.15020 V and −3.7 mV at 0.15030 V. A fixed sample whose jump fell on a supply of the comparison would miss by about 50 mV.
     - medium
     - None to the rule: a side without a lobe takes its most negative Z by the plan's rule, and reading it at its shoulder instead would change the margin of both engines. The case stood as a listed miss until the ngspice settings of row 9.4, under which ngspice reads −3.79 mV at 0.15025 V as the solver does (−3.794 against −3.791 mV), so the test now passes. The jump itself remains, within 50 µV of supply on both engines, and a supply closer to it could still part them.
     - tests/test_two_stage_cells.py
   * - 8.9
     - The finger test of buf_8 allowed 0.5 mV between the engines, while a shift dropped from one output nfet moves VM by only 0.25 mV, so that error would pass.
     - low
     - Fixed: 5 µV, against 0.06 µV between the engines. A shift moved between parallel fingers cannot show, and the test says so.
     - tests/test_two_stage_cells.py
   * - 8.10
     - The middle point of the first-pass index is not that of the library: inv_2's would be 19.78 ns and 12.87 fF against 50.6 ns and 25.44 fF, nor3_1's 28.14 ns and 5.11 fF against 46.98 ns and 8.10 fF. The committed middle points of a2bb2oi_1 and buf_8, and the one transient point of CI, will move once the cells are characterised.
     - low
     - None: the comparison takes the index that the library holds or will hold, and row 8.3 states that the middle point moves.
     - doc/solver.rst (Agreement with ngspice of the transient)
   * - 8.11
     - The check files carried no mark of their sample, so ``make report`` after ``make test`` could commit the reduced rows of a2bb2oi_1 and buf_8 in place of the full ones.
     - low
     - Fixed: each row of the DC and transient checks names its sample set, and the reports refuse a reduced one. The Vmin report refuses a summary of other than 256 pairs and 64 reference samples.
     - tests/test_transient_check.py, tests/test_vmin_check.py
   * - 8.12
     - The plan's crossings of buf_8 (row 8.6) are those of ngspice's default gmin: 13.34, 76.55 and 149.18 mV at 1e-12, against 0.19, 59.72 and 196.59 mV at 1e-15.
     - none
     - doc/solver.rst gives the cause. The plan's own text is outside this project and keeps the old figures.
     - tests/test_two_stage_cells.py
   * - 8.13
     - The CI reference set of 8 for a2bb2oi_1 (samples 9, 57 and 0 to 5) holds no sample limited by A2_N, which limits 7 of the 64 pairs, and the sample of third-highest solver Vmin lies outside it. It could hide a solver error only past 23.2 mV on that sample (12.6 mV for buf_8).
     - low
     - None: the set follows the plan's composition, the worst and then fixed samples. The DC agreement compares every arc state of both cells, A2_N with ±2σ samples included, in CI.
     - the DC agreement of a2bb2oi_1 in ``make test``
   * - 8.14
     - The limit of ngspice's step to 1/50 of the solver's output slew sat in the code that the benchmark shares, so the benchmark's ngspice lost its best form: 40.7 ms a sample of inv_2 against 16.9 ms before, which made the solver look 7.9 times as fast instead of 3.4.
     - medium
     - Fixed: the benchmark runs ngspice without the limit, as before, and the comparison stage keeps it.
     - tests/test_transient_check.py (the step without a share of the slew); doc/results/benchmark.csv

Review of the non-unate cells and the other temperatures
--------------------------------------------------------

Bringing mux2i_1 and xnor2_1 onto the solver changed the margin code, which now reads folded curves, and the ngspice settings of the transfer and Vmin decks. The device tables gained 15, 50 and 100 °C, the DC agreement a sample of two supplies for the other temperatures, and CI the tables and Vmin of inv_2 at 100 °C. Rows 9.1 to 9.8 were found while building. A reviewer given only the requirements, the plan, doc/solver.rst, doc/vmin.rst, doc/ci.rst and the README worked cases through the change at commits 412be7c to faa3989, with short solver and ngspice runs, and reported rows 9.9 to 9.16.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 9.1
     - The curves of mux2i_1's S fold: as S rises, the inner inverter of S switches and leaks into the output through the A1 transistor that is off, so the falling output rises again with a slope above 1, and the rotated curve runs back in u. The margin code raised on sample 24 of the 3σ set of 64 pairs at 0.25 V ("no function v(u)"), which stopped every Vmin search of the cell.
     - high
     - Fixed: where a curve folds, Z at a u is the value nearest zero over the branches that span it, and zero where they give both signs, so the branch nearest the other curve bounds the lobe.
     - tests/test_margins.py (tent, dip and bump in both senses and orders, branches of both signs); tests/test_non_unate_cells.py (sample 24 on both engines)
   * - 9.2
     - A bound on the size of a fold, tried first as a guard against a wrong rotation sense at a tenth of the curve's extent in u, stopped mux2i_1 at 19 %. Over the 3σ set of 256 pairs the folds reach 17 % in mux2i_1 and 47 % in xnor2_1 at 0.15 V, while a loop of gain 1.05 rotated in the wrong sense runs back by only 3 %, so no bound separates the two.
     - medium
     - No bound. The sense of each arc state comes from its function, and tests pin it by value: a low-gain loop gives 0.01 V in its own sense and −0.70 V in the other.
     - tests/test_arcs.py, tests/test_failure.py (the wrong sense by value)
   * - 9.3
     - On steep curves both rotations measure nearly the same squares, so a margin taken in the wrong sense can pass a test on its value at a high supply: xnor2_1 A with B = 1 gives 102.5 mV in its own sense and 109.0 mV in the other at 0.30 V, and ideal steps give the same value in both.
     - medium
     - None beyond row 9.2. Near Vmin the two senses part (+10.5 against −12.9 mV at 0.15 V, +28.1 against 0.0 mV for B = 0 at 0.20 V), so a wrong sense moves Vmin, and the tests take their values there.
     - tests/test_non_unate_cells.py
   * - 9.4
     - Every ngspice run used the HSPICE compatibility of the kit's recommended .spiceinit, under which a point of a cell's dc sweep took 27 to 39 Newton iterations against about 4 without it. At its default reltol it also left a point of a2bb2oi_1 (B1 with A1_N = 0, A2_N = 0 and B2 = 1, sample 1 of the 3σ set of 64 at 0.26 V) 0.13 mV from the curve converged at reltol 1e-5. The Vmin reference and the DC agreement spent most of their time there, and the benchmark's ngspice was not in its best form.
     - medium
     - Fixed: the transfer and Vmin decks run without it at reltol 1e-4, which holds a node to about a ten-thousandth of the supply (13 µV from the converged curve in the test's case at 0.26 V). The kit's tt models read the same without it (curves converged in both modes agree within a few µV). A reltol of 1e-5 or 1e-6 drove points of xnor2_1 into ngspice's transient operating point. An evaluation of the Vmin search costs about four times less (nor3_1 211 against 56 ms, a2bb2oi_1 1375 against 364 ms in a probe of this work at reltol 1e-6, whose iterations differ from 1e-4 by a tenth), The transient comparison's ramps run without it too, as it gave the same waveforms to nine digits over inv_2's 128 benchmark ramps in a sixth more time. The benchmark takes the same form, so its ratios against ngspice fall.
     - tests/test_transfer.py (the converged curve), tests/test_ramps.py (a ramp in both modes); doc/results/benchmark.csv
   * - 9.5
     - The DC agreement ran every temperature's sweeps in the same folders, so a run at 15 °C beside one at 25 °C read the other's curves and stopped on a missing raw file.
     - low
     - Fixed: each temperature runs in a folder of its own.
     - the DC agreement at 15 and 100 °C in ``make all``
   * - 9.6
     - The Pelgrom fit is made at 25 °C, and Vmin at 100 °C takes the same A_VT, so a change of the kit's mismatch with temperature would not show.
     - low
     - None: the plan fits A_VT at 25 °C alone, and doc/vmin.rst says that every temperature takes that fit.
     - doc/vmin.rst
   * - 9.7
     - The pfet_01v8_hvt table at 100 °C comes to 0.948 of its current bound at V_GS = −0.35 V and V_DS = 1.46 V, where the channel is off and its current lies just above the 1 fA at which the relative bound starts.
     - low
     - None: every point passes, and the figure is named beside the table's accuracy.
     - doc/solver.rst (Accuracy); doc/results/table_accuracy_tt_100.csv
   * - 9.8
     - The transient of xnor2_1 at 1.80 V leaves the device tables. The record first named the output nfet X9, a +2σ sample and a node above VDD, and all three were wrong. The transistor that leaves is X5 (gate B, between a_47_47# and a_129_47#), as the solver's own error (member 2 of the nfet group) said. The nominal cell leaves too, and the drain-side excess comes from a_129_47# pulled below ground (−0.146 V with nominal devices at 1.80 V). On the wider tables the transient comparison at 1.80 V finds X5 at V_GS = −0.903 V with nominal devices when B falls with A = 0 (−0.915 V over the fixed samples), and at V_DS = 1.946 V (1.961 V) when A falls with B = 0, on both engines. At 0.85 V it passes −0.40 V already (−0.429 V), and at 0.70 V no transistor of the cell goes below −0.389 V. The lookup reached −0.4004 V on the plan's axis from −0.40 V, and tables with the gate axis from −1.90 V missed their check in deep accumulation (charges up to 10.2 times the 1 % bound where all four lie below 10 aC, dI/dV_DS down to −9e-32 S below −0.7 V).
     - high
     - Fixed by rows 10.1 to 10.4 and 10.7: the gate axis from −1.00 V, the drain axis to 2.20 V and the reverse body axis to −1.90 V, with the table check holding its bounds over them. xnor2_1 at 1.80 V is back in the comparison and plan:transient:xnor2_1:1.8 has left signoff/pending. A supply whose batch leaves the tables is still left out, listed with the solver's error, and fails the stage unless pending names it.
     - the transient comparison of xnor2_1 at 1.10 and 1.80 V in ``make all``; tests/test_transient_check.py (supplies left out, with and without their row, a row of a supply that passed, garbled rows)
   * - 9.9
     - The Vmin search's 40-point ngspice sweeps undersampled a curve with a bump of a few mV: mux2i_1's S state (A0 = 0, A1 = 1) with pair 168 of the 3σ set of 256 at 0.20 V read 10.67 mV against 6.75 mV from a dense sweep, and xnor2_1's B state (A = 0) with pair 95 at 0.15 V read −2.05 against −14.42 mV. The highest failing supply of xnor2_1's pair 211 moved from 0.180 to 0.178 V.
     - medium
     - Fixed: a curve whose guide runs back against its swing by more than 0.1 mV is swept at four times the points, and the dense window also covers a fold outside 5 % to 95 % of the swing. The loop of pair 168 now reads 6.70 mV.
     - tests/test_non_unate_cells.py (pair 168 against an 801-point sweep); tests/test_failure.py (bumps just inside and past 0.1 mV, folds on either side of the window)
   * - 9.10
     - A dc sweep can go on along a track a little off after ngspice's gmin or source stepping, which prints no error line: buf_8 at 15 °C and 0.15 V (fixed sample 1, instance 2) lay 0.32 mV off at one point. The compatible sweep at reltol 1e-5 that tests/test_transfer.py takes as its reference lay 3.3 mV off a tight operating point at one point of nor3_1 (C with A = B = 0, 15 °C, 0.30 V, sample 8), where the shipped sweep lay within 0.02 mV.
     - low
     - None here: both are far inside the bounds, and the shipped settings were the closer in both cases. The runner does not flag stepping notes, and the test's reference stays a sweep.
     - the DC agreement at 15 °C in ``make all``
   * - 9.11
     - The rule that takes the crossing steeper than 1 as VM also applies where an inverting curve's bump crosses y = x, and then takes the bump: mux2i_1's S state with pair 196 at 0.25 V crosses at 64.82, 72.31 and 91.90 mV, and VM reads 72.31 mV. Where one engine resolves the bump and the other does not, VM jumps by tens of mV.
     - low
     - None: such a jump fails the DC agreement loudly rather than passing, no fixed sample of the agreement crosses so, and the Vmin searches do not use VM. doc/solver.rst names the case.
     - the DC agreement in ``make all``
   * - 9.12
     - The reach exchanges a pair's instances where the right lobe of its limiting state is the smaller, which folds an inverting loop. The lobes of a non-inverting loop stay where they are under the exchange (xnor2_1 A with B = 1 at 0.25 V: S1 and S2 of 93.94 and 226.77 mV either way), so the fold does not hold where such a state limits, in a2bb2oi_1, mux2i_1 and xnor2_1.
     - low
     - None here: the reach column belongs to the study, and plan:study carries a fit for each limiting state and lobe. doc/vmin.rst says where the fold holds.
     - doc/vmin.rst (Sobol scheme); plan:study
   * - 9.13
     - CI's inv_2 at 100 °C ran ngspice on a reference of 8 of its 64 pairs, so a table error at 100 °C that reordered the samples showed only through the solver's two worst.
     - low
     - Fixed: all 64 pairs are the reference there, at about 15 s more CPU.
     - ``make test`` (``vmin --temp 100 inv_2 --count 64``)
   * - 9.14
     - The DC agreement at the other temperatures stopped at 0.20 V, about 60 mV above inv_2's 3σ Vmin at 100 °C (138 mV), so the 5 mV target below 0.5 V was never checked near the failure region there.
     - low
     - Fixed: the temperature sample takes 0.15, 0.20 and 0.70 V.
     - tests/test_solver_check.py (the temperature sample); the DC agreement at 15 and 100 °C in ``make all``
   * - 9.15
     - CI's time was not measured after the additions, and doc/ci.rst still asked for the Vmin and table stages to be made faster first.
     - medium
     - Fixed: CI was measured on 2 cores with all six cells and inv_2 at 100 °C, and the table of doc/ci.rst set from that run as the plan's CI section asks.
     - doc/ci.rst; ``.ci/run`` step times
   * - 9.16
     - The Agreement sections of doc/solver.rst and doc/vmin.rst still named four cells, and "converged curves agree within 0.1 µV" held at 25 °C only (2.0 µV for inv_2 and 5.2 µV for xnor2_1 at 15 °C, at reltol 1e-8).
     - low
     - Fixed: both sections give the six cells, the other temperatures and the figures of their runs.
     - doc/solver.rst, doc/vmin.rst

Review of the wider device tables
---------------------------------

The device tables were widened so that every transient of the six cells from 0.40 to 1.80 V stays on them (row 9.8), and the transient comparison gained a supply of 1.10 V in ``make all`` and a record of the biases that each case reaches on both engines. Rows 10.1 to 10.6 were found while building. A reviewer given only the requirements, the plan and the changed sections of doc/solver.rst worked cases through the change at commit d60d604, with short solver and ngspice runs, and reported rows 10.7 to 10.11. Row 10.12 came from the run that answered row 10.7.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10.1
     - On the first widened tables (gate from −1.00 V, drain to 2.00 V, body from −1.80 V) the transient comparison left mux2i_1's X9 at V_BS = −1.7936 V at 1.80 V, 6 mV inside the reverse end of the body axis, where a source node a few mV above VDD would leave the tables. The junction charge's axis (V_DB to 2.00 V) had no reach at all on record.
     - medium
     - The reverse body axis runs to −1.90 V (two more planes) and the junction current's axis to −4.10 V. The comparison records each case's least and greatest V_GS, greatest V_DS, least and greatest V_BS and greatest V_DB on both engines, and fails where either engine passes an edge.
     - tests/test_transient_check.py (each edge just inside and just past on either engine, the extreme of two cases in both orders, a missing or garbled column); tests/test_solver.py (the reach of inv_2 over three points by hand); doc/results/transient_reach_tt_25.csv
   * - 10.2
     - Widening the gate axis to −1.00 V puts the flat band on the tables, where Qg and Qb pass through zero together and Qd and Qs are several hundred times smaller. Blending the charges linearly in V_BS then missed the 1 % bound on the largest charge at three of the 1920 check points, by up to 6.0 times (Qg 0.14 aC off at −2.4 aC, nfet_01v8 at 100 °C, V_GS = −0.937 V, V_BS = −0.018 V), while the charge was exact along V_GS there.
     - high
     - The charges are cubic in V_BS through the four nearest planes, in the numpy lookup and the kernel alike, and Qb is minus the sum of the others, which the swept charges meet within 2.2e-16 of the largest. The worst charge share over the eight tables fell to 0.036. The bound and its reference stay as they were.
     - the table check at 15, 25, 50 and 100 °C; tests/test_tables.py (charges cubic in every bias off the grid in each axis and in the last interval); tests/test_kernel.py; tests/test_transient.py (charges that miss a sum of zero, just inside and past 1e-9)
   * - 10.3
     - In the deep off state the pfet_01v8_hvt's currents (about 1e-30 A) step unevenly along V_DS in every ngspice setting tried, and the spline through them gave dI/dV_DS down to −6.6e-31 S on up to 319 grid lines of a table.
     - medium
     - The V_DS slopes of the transformed current are limited where the values rise and the cubic falls (Fritsch and Carlson's circle, at a radius of 2.97). No current of 1 fA or more moved by more than 4.6e-5 of itself.
     - the table check's conductance lines; tests/test_tables.py (a line rising in uneven steps, smooth and falling lines left alone)
   * - 10.4
     - The wider axes hold 1.43 times the points of the narrower tables (311 by 301 by 55 against 251 by 271 by 53), which would have pushed the tables line of CI past its 7.5 minutes on 2 cores.
     - medium
     - The table sweeps run without ngspice's HSPICE compatibility, in 55 % of the CPU time on six planes of the nfet_01v8, with currents within 3.5e-5 and charges within 2.5e-6 of the compatible sweep.
     - ``.ci/run`` step times and doc/ci.rst
   * - 10.5
     - The cubic charges cost the transient solver about a fifth more CPU time a sample (xnor2_1 at 0.70 V over 128 instances, 0.0327 s against 0.0263 s), against a speed target it already missed.
     - low
     - None: accuracy comes first, and Qb from the sum keeps the cost to three lookups. The benchmark's row stands in signoff/pending as plan:speed:transient.
     - ``make benchmark``; plan:speed:transient
   * - 10.6
     - The solver's off-table error gave a flat "case k of n" over the cases and transistors of a batch, which pointed at the wrong transistor (row 9.8).
     - medium
     - The error names the cell, the case, the transistor and its model, the axis and the edge passed, the terminal nets and voltages, the shift and the biases in the table's frame, and the transient comparison puts the arc state, input edge, load and sample in front.
     - tests/test_solver.py (the gate axis just inside and just past either edge); tests/test_transient.py (the drain axis and the forward body axis); tests/test_transient_check.py (a case named by its index)
   * - 10.7
     - The ranges came from the middle slew and load of the index at 1.80 V alone. With the index's fastest slew at 1.80 V, xnor2_1's X5 reached V_DS = 2.003 V on the solver and 2.004 V on ngspice with nominal devices (2.019 V with the fixed samples), past the drain edge of 2.00 V, and at the second slew it kept 3 mV. X5 and mux2i_1's X9 reached V_BS = −1.804 and −1.828 V. A refined index can move the middle point towards the fast end.
     - medium
     - The drain axis runs to 2.20 V, set from a run of the comparison with the nine points of the index at 1.80 V (``--grid-supplies 0.70 1.80``), in which mux2i_1's X7 reached 2.078 V with the fastest slew and the largest load. Every edge keeps at least 49 mV beyond that run on both engines. The nine points at 1.80 V stay out of ``make all`` (row 10.12).
     - doc/solver.rst (Ranges); the reach of the transient comparison in ``make all``; tests/test_transient_check.py (xnor2_1's two X5 cases at 1.80 V with the fastest input, on both engines)
   * - 10.8
     - The output-conductance check and the slope limit cover the V_GS grid lines only. Between them the deep off pfet_01v8_hvt gives dI/dV_DS down to −1.7e-31 S (V_GS = −0.995 V, V_DS = 0.1795 V, V_BS = −0.80 V at 25 °C), on 538 lines between grid lines at 25 °C, 863 at 15 °C and 16 at 50 °C, through the cross slopes, which the limit leaves alone.
     - medium
     - None yet: a monotone bicubic patch needs its cross slopes limited as well, and no figure moves at currents of 1e-30 A. The check stays on the grid lines, as doc/solver.rst states, and the case is a listed miss.
     - tests/test_tables.py (strict xfail at that bias)
   * - 10.9
     - The slope limit moves dI/dV_DS by up to 1.2 % where the current is 1 fA or more (the pfet_01v8_hvt at 100 °C, V_GS = 0.207 V, V_DS = 0.031 V, V_BS = +0.40 V), which no check compares with ngspice, and the reference text gave only the change of the current.
     - low
     - Stated in doc/solver.rst. The DC agreement and Vmin are unchanged within 0.001 mV.
     - the DC agreement and Vmin in ``make all``
   * - 10.10
     - CI never ran the thinnest edge, as its reduced sample runs xnor2_1 at 0.70 V only.
     - low
     - Fixed: a unit test runs xnor2_1's two X5 cases at 1.80 V with the fastest input of its index, on both engines, and requires both to stay on the tables and agree within 5 %.
     - tests/test_transient_check.py
   * - 10.11
     - doc/solver.rst still gave the extrinsic ramps and axes of the narrower tables.
     - low
     - Fixed.
     - doc/solver.rst
   * - 10.12
     - With the nine points of the index at 1.80 V, six of 4374 edges miss the 5 % bound on delay where the delay is near zero: inv_2 with its fastest input, 0.5 fF and instance 3 of the fixed samples has −0.57 ps on the solver against −0.50 ps on ngspice (−14.0 %), and four edges of a2bb2oi_1 and one of buf_8 differ by 0.08 to 0.21 ps on delays between −4.3 and +2.4 ps. Their slews agree within 0.47 %.
     - low
     - None: the bound is the specification's and has no floor in ps, and a delay near zero is where the fast input's own 50 % point and the output's nearly meet. The nine points at 1.80 V stay out of ``make all``, which takes the middle point there as before, and inv_2's case is a listed miss.
     - tests/test_transient_check.py (strict xfail of inv_2's case)
