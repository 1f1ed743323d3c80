Device tables and the solver
============================

CAVMIN's own engine finds the transfer curves of a cell, and the delay and slew of its arcs, by nodal analysis of the kit's cell netlist on tables of its two transistors, which ngspice makes once per process section and temperature. The margin code that turns a transfer curve into a switching point VM and a pair of curves into a signed noise margin SNM is shared by this engine and by the ngspice path, so that the two differ only in how the curves are found. The six study cells (inv_2, nor3_1, a2bb2oi_1, mux2i_1, xnor2_1 and buf_8) are built at tt, with device tables at 15, 25, 50 and 100 °C. The DC and transient agreement run at 25 °C, and the DC agreement also at 15 and 100 °C on a smaller sample.

Device tables
-------------

.. list-table::
   :header-rows: 1

   * - Device
     - W (µm)
     - L (µm)
     - Polarity
   * - sky130_fd_pr__nfet_01v8
     - 0.65
     - 0.15
     - +1
   * - sky130_fd_pr__pfet_01v8_hvt
     - 1.00
     - 0.15
     - −1

Each device is tabulated in one ngspice load (cavmin/spice/table.sp): nested ``dc`` sweeps of the gate and drain sources at each body bias, changed by ``alter``, written as binary raw files and read back in full double precision. The source is grounded. The PMOS is swept with every bias negated, and because BSIM4 reports the currents and charges of a PMOS with the signs of an NMOS, the stored values are the device's own magnitudes and the side file carries the polarity. The load runs without ngspice's HSPICE compatibility. On six V_BS planes of the nfet_01v8 over the whole gate and drain axes it took 12.2 s of CPU against 22.4 s with it, and on the V_BS = 0 plane of both devices the currents agreed within 3.5e-5 and the charges within 2.5e-6 of each value (probe runs of this work).

.. list-table::
   :header-rows: 1

   * - Axis
     - Range
     - Step
     - Points
   * - V_GS
     - −1.00 V to 2.10 V
     - 10 mV
     - 311
   * - V_DS
     - 0 to 0.20 V, then to 2.10 V
     - 2 mV, then 10 mV
     - 291
   * - V_BS
     - −1.90 V to +0.40 V
     - 50 mV to 0, then 25 mV
     - 55
   * - V_BD (junction)
     - −4.00 V to +0.40 V
     - 2 mV
     - 2201

The table holds the channel current (the BSIM4 instance's ``id``), the four terminal charges Qg, Qd, Qs and Qb, and the drain junction current ``ibd`` against the body-to-drain voltage. A ``dc`` sweep is used rather than ``op`` because BSIM4 computes its charges in a DC sweep. These are the channel's own charges, because a DC sweep leaves BSIM4's overlap and junction charges out (see below). A further gate sweep at V_DS = 10 µV on each V_BS plane fills the V_DS = 0 line (see below). The files are build/tables/PROCESS/DEVICE_T.npz with a JSON side file holding the device, size, temperature, polarity, grid, model deck hash, gmin and ngspice version. The hash covers the deck and every model file that it reaches through nested ``.include`` lines (118 files for tt). A table whose hash, gmin, grid or ngspice version differs from the current ones is made again, and a table filed under another device, process or temperature is refused. A table loaded for one temperature that was built at another fails with both temperatures named. A table takes about 2 minutes of CPU with its ramps and the reading of its sweeps (the eight tables took 16.5 CPU minutes, 4.4 minutes on six workers, with the sources of commit 745b29d), and ``python -m cavmin tables --temp 15 25 50 100`` runs every device and temperature in the worker pool.

The junction table is there because BSIM4 gives a reverse junction current of about 10 fA at 25 °C although the kit netlists give no junction areas, and that is as large as the channel current of an off nfet_01v8 at low supply (9.7 fA channel current and 9.6 fA from drain to body at V_GS = 0, V_DS = 0.10 V, in a probe deck of this work). The junction current depends on the body-to-terminal voltage alone and includes ngspice's gmin across the junction. Gate currents are zero in these models.

Ranges
~~~~~~

The ranges are set by the transients of the six cells, which take their transistors further than any DC point does. The transient comparison records, for every case on both engines, each transistor's least and greatest V_GS with its shift, greatest V_DS, least and greatest V_BS and greatest V_DB in the tables' frame, and it fails where either engine passes an edge. The reach of each cell over the sample of ``make all`` is in doc/results/transient_reach_tt_25.csv. The edges were set from a wider run, ``python -m cavmin --build build transient inv_2 nor3_1 a2bb2oi_1 mux2i_1 xnor2_1 buf_8 --grid-supplies 0.70 1.80`` at commit 745b29d, which takes the nine points of the index at 1.80 V as well as at 0.70 V, because the fastest inputs at the top supply take the transistors furthest. Its extremes are these, on both engines within 3 mV of each other.

.. list-table::
   :header-rows: 1

   * - Bias
     - Edge
     - Reach
     - Transistor and case (1.80 V)
     - Room
   * - least V_GS
     - −1.00 V
     - −0.915 V
     - xnor2_1 X5, B falling with A = 0, fastest slew, 0.5 fF, sample 3
     - 85 mV
   * - greatest V_GS
     - +2.10 V
     - +1.939 V
     - mux2i_1 X9, S rising with A0 = 1 and A1 = 0, fastest slew, 0.5 fF, sample 7
     - 161 mV
   * - greatest V_DS
     - +2.20 V
     - +2.078 V
     - mux2i_1 X7, S falling with A0 = 0 and A1 = 1, fastest slew, 68.7 fF, sample 2
     - 122 mV
   * - least V_BS
     - −1.90 V
     - −1.831 V
     - mux2i_1 X9, S falling with A0 = 1 and A1 = 0, fastest slew, 0.5 fF, sample 8
     - 69 mV
   * - greatest V_BS
     - +0.40 V
     - +0.351 V
     - mux2i_1 X4, S falling with A0 = 0 and A1 = 1, fastest slew, 0.5 fF, sample 5
     - 49 mV
   * - greatest V_DB
     - +2.20 V
     - +1.879 V
     - a2bb2oi_1 X2, A1_N falling with A2_N = 0, B1 = 0 and B2 = 1, fastest slew, 0.5 fF, sample 5
     - 321 mV

The stacked nfet X5 of xnor2_1 (gate B, between a_47_47# and a_129_47#) sets the gate edge and, at the middle slew and load, came within 39 mV of a drain edge at 2.00 V (row 9.8 of the design review). With nominal devices at 1.80 V, B falls to ground with A = 0 while a_129_47# stays at 0.904 V or above, and when A falls with B = 0, a_129_47# is pulled to −0.146 V under a_47_47# at 1.80 V, on both engines. With the fastest slew its drain reaches 2.021 V, and mux2i_1's X7 2.078 V, so the drain axis runs to 2.20 V. A run of the comparison at 0.55, 0.85, 1.00, 1.25, 1.45 and 1.65 V (``--supplies``, the middle slew and load, at commit d60d604) kept every extreme inside those of the sample of ``make all``, with X5's least V_GS growing with the supply from −0.29 V at 0.55 V to −0.83 V at 1.65 V, and all of its 2916 edges within the 5 % bound (worst delay error −2.23 %, mux2i_1 A0 rising with A1 = 0 and S = 0 at 1.45 V, and worst slew error +0.30 %). The spare is at least 45 mV beyond the reach of either engine on every edge, and the forward body edge keeps the least, 49 mV. The gate axis leaves 85 mV, more than 2σ of X5's own shift (33.5 mV a sigma). The extreme of a floating stack node can differ between the engines by some hundreds of mV (nor3_1's a_109_297# with A rising at 0.70 V), because the solver runs a batch until its slowest case settles and ngspice each case to 1.5 times its own settling time, and such a node drifts on through a channel in subthreshold. Compared at equal times, the two waveforms of that node lie within 0.5 mV of each other.

The nine points at 1.80 V are not part of the comparison of ``make all``, because six of their 4374 edges miss the 5 % bound on delay where the delay itself is near zero. inv_2 with its fastest input, 0.5 fF and instance 3 of the fixed samples has a delay of −0.57 ps on the solver and −0.50 ps on ngspice (−14.0 %), and the other five (four of a2bb2oi_1 and one of buf_8) differ by 0.08 to 0.21 ps on delays between −4.3 and +2.4 ps. Every slew there agrees within 0.47 %. tests/test_transient_check.py keeps inv_2's case as a listed miss (row 10.12 of the design review).

Interpolation
~~~~~~~~~~~~~

The channel current near V_DS = 0 rises like 1 − exp(−V_DS/U_T), which a cubic cannot follow. The table therefore holds G = I_D/(1 − exp(−V_DS/U_T)), which is finite at V_DS = 0, as asinh(G/1 fA). The V_DS = 0 line takes G from the sweep at 10 µV. BSIM4's own gds at V_DS = 0 lies 22 % above I/V_DS in strong inversion (0.869 mS against 0.714 mS for the nfet_01v8 at V_GS = 1.8 V), and a line filled from it put the current 17 % high below 2 mV. Each V_BS plane is interpolated by the bicubic spline through its grid, evaluated as exact bicubic patches from the spline's values and slopes at the grid points, and the planes are blended linearly in V_BS. The current and its three derivatives follow from G by the chain rule. Charges use the same splines without the transform, and the junction current a cubic spline of asinh(J/1 fA).

The charges are cubic in V_BS as well, through the four planes nearest the bias (Lagrange weights, the end intervals taking the four end planes). Qb is taken as −(Qg + Qd + Qs), because the swept channel charges sum to zero within 2.2e-16 of the largest at every grid point, and a table whose charges miss a sum of zero by more than 1e-9 of its largest charge is refused. In accumulation the gate and body charges pass through zero together where the gate reaches the flat band (the nfet_01v8 near V_GS = −0.96 V with V_DS = 1.53 V), and the other two charges are several hundred times smaller there. The 1 % bound on the largest charge then holds the table to a few hundredths of an attoCoulomb. Linear blending put Qg 0.14 aC off at −2.4 aC (the nfet_01v8 at 100 °C, V_GS = −0.937 V, V_BS = −0.018 V), 6.0 times the bound, while the V_GS direction was exact at those biases, as the charge there is linear in V_GS. The cubic brings the worst charge over all eight tables from 5.96 to 0.036 of the bound, and off accumulation from 0.086 to below 0.001 (the table check's 240 points on the first tables with the gate axis from −1.00 V, recomputed with each form). It costs the transient solver about a fifth more CPU time a sample (xnor2_1 at 0.70 V over 128 instances, 0.0327 s against 0.0263 s with linear blending of all four charges).

Along V_DS the transformed current must not fall where the data rise, or the output conductance turns negative. In the deep off state the kit's own currents step unevenly: the pfet_01v8_hvt at V_GS = −0.8 V and V_BS = −1.8 V carries about 1e-30 A near V_DS = 2 V, and its 10 mV steps alternate between 0.7 % and 1.4 % of the current with and without the HSPICE compatibility and at reltol 1e-6 with abstol 1e-24 A (probe runs of this work). The spline through such steps falls between grid points, by as much as −6.6e-31 S. The V_DS slopes of an interval whose values rise and whose cubic falls somewhere are therefore taken to zero where negative and scaled into a circle of radius 2.97 in units of the interval's rise, inside the radius of 3 within which a cubic Hermite segment is monotone (Fritsch and Carlson's condition). A knot shared by two such intervals takes the smaller slope. This changes 0 to 1 interval of each nfet_01v8 table and 1765 to 3857 intervals of each pfet_01v8_hvt table, most of them below 1 fA, and it moves no current of 1 fA or more by more than 4.6e-5 of itself and none below by more than 2e-20 A (evaluated at three points of every changed interval). It moves dI/dV_DS by up to 1.2 % where the current is 1 fA or more (row 10.9 of the design review). The limit holds the conductance on the V_GS grid lines, where the table check looks. Between them the cross slopes, which it leaves alone, still give the deep off pfet_01v8_hvt a conductance down to −1.7e-31 S, which tests/test_tables.py keeps as a listed miss (row 10.8).

A lookup outside the grid raises and names the bias. Newton iterates are the exception: they are clamped onto the grid, and the converged solution is looked up again strictly, so a solution off the table raises. The solver's error names the cell, the case, the transistor and its model, the axis and the edge passed, the value against the edge, the supply, each terminal's net and voltage, the transistor's shift, and its V_GS, V_DS and V_BS in the table's frame, and the transient adds the time. The transient comparison puts the arc state, the input edge, the load and the sample of the case in front.

The plan's V_BS step of 100 mV beyond −0.30 V put the PMOS current 1.25 % off at two of the 200 check points, between planes (the table check of this work on tables with those planes). The step is 50 mV over the whole reverse range. The planes go on into forward body bias up to +0.40 V because a transient pushes a node past its rail, which biases a body forward (inv_2 at 0.70 V with a 0.5 fF load and the fastest input overshoots to 0.95 V in ngspice). They are 25 mV apart there because the current bends more. A straight extension of the last reverse interval instead put the current 14 % low at +0.20 V and 45 % low at +0.40 V in subthreshold (probe runs of this work). The junction range covers every V_BS − V_DS of the grid.

Overlap and junction charges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

BSIM4 adds its overlap and junction charges only in an analysis that integrates charge, so the terminal charges of a DC sweep hold the channel alone. For the nfet_01v8 at V_GS = 0.5 V and V_DS = 0.3 V, the gate-to-drain capacitance of the swept charges is 0.0003 fF, while an ngspice ``ac`` run gives 0.160 fF. The missing capacitance put the first transient runs of inv_2 5 to 13 % fast. The tables therefore carry two further charges as functions of one voltage each, found from slow transient ramps of one terminal with the others grounded (cavmin/spice/extrinsic.sp, trapezoidal integration, 10 ns ramps in 1 mV steps).

.. list-table::
   :header-rows: 1

   * - Charge
     - Ramp
     - Taken from
     - Axis
   * - gate overlap, against V_GD
     - gate 0 to 2.10 V, then drain 0 to 2.10 V
     - drain charge, then gate charge
     - −2.10 V to +2.10 V
   * - drain junction, against V_DB
     - drain 0 to 2.10 V, then body 0 to 0.40 V
     - body charge, then drain charge
     - −0.40 V to +2.10 V

Each is the charge that flowed into the terminal less the table's own channel charge at the same bias and less the charge that the table's junction current carried over the ramp. The same overlap stands on the gate-to-source side and the same junction on the source side, as the netlists give both ends of a transistor the same geometry. A gate-to-body overlap charge of more than 1e-3 of the gate-to-drain one is refused, as none is modelled (the kit's models give none). Past the −2.10 V end of its axis the overlap charge goes on along the end slope, which runs of the design review (row 6.9) found within 0.04 % of C_gg at V_GD of −1.97 and −2.30 V. A strict lookup past the junction axis raises, because the same extension was 4 to 8 % of C_gg off at V_DB = 3.7 V. Neither end is reached by these cells, whose bodies sit at the rails. The junction capacitance of the kit's models steps at zero bias (from 0.132 to 0.154 fF for the nfet_01v8 and from 0.156 to 0.247 fF for the pfet_01v8_hvt), and the charge, which is continuous, is what the table holds. The total charges sum to zero at every bias within 1e-3 of the largest (tests/test_transient.py), and their slopes agree with ngspice ``ac`` capacitances at three off-grid biases for each device, one of them under forward body bias, within 0.011 % of C_gg against a bound of 2 % (tests/test_extrinsic.py).

Accuracy
~~~~~~~~

``python -m cavmin tablecheck`` compares each table with direct ngspice operating points (cavmin/spice/operating.sp) at 200 off-grid biases with V_BS at or below zero drawn with a fixed seed, 50 of them below V_DS = 50 mV and 10 of those in the first V_DS interval with V_GS above 0.8 V, and at 40 more under forward body bias drawn with a second seed. It requires the channel current within 1 % where it is at least 1 fA and within 0.01 fA below, the junction current by the same rule, each charge within 1 % of the largest of the four at that bias, and dI/dV_DS of the interpolant at least zero at three points inside every interval of every V_DS line of the grid. Under forward body bias ngspice's junction current grows with the channel current (at V_BS = +0.31 V it lies 64 % above the table's with 123 µA in the channel, and equal to it with the channel off), which a table in V_BD alone cannot follow. There the junction current is held to 1 % of itself or to 1e-6 of the channel current, whichever is larger, which holds a node's current to within a millionth. The tables of 15, 50 and 100 °C are checked in the same way, at the same biases, each against ngspice at its own temperature, and ``python -m cavmin tablecheck --temp 15 25 50 100`` runs the eight checks in the worker pool. Every point of every table passes, and the least dI/dV_DS on every line is positive. The figures below are shares of the bound over all 240 points, from ``python -m cavmin --build build tablecheck --temp 25 100 15 50`` on tables built by ``tables --temp 25 100 15 50``, both with the sources of commit 745b29d (doc/results/table_accuracy_tt_T.csv). The nfet_01v8 at 15 °C comes closest to its bound, at 0.551 of its current bound at V_GS = −0.252 V, V_DS = 0.988 V and V_BS = +0.356 V, where the channel is off. The worst charge share is 0.048, at V_GS = −0.437 V under a forward body bias of 0.21 V (the nfet_01v8 at 100 °C).

.. list-table::
   :header-rows: 1

   * - Device
     - T (°C)
     - Current
     - Current below 50 mV
     - Junction
     - Charge
     - Least dI/dV_DS (S)
   * - nfet_01v8
     - 15
     - 0.551
     - 0.129
     - 0.357
     - 0.003
     - 1.9e-32
   * - nfet_01v8
     - 25
     - 0.335
     - 0.132
     - 0.351
     - 0.003
     - 3.1e-31
   * - nfet_01v8
     - 50
     - 0.276
     - 0.089
     - 0.338
     - 0.006
     - 4.6e-29
   * - nfet_01v8
     - 100
     - 0.332
     - 0.152
     - 0.314
     - 0.048
     - 9.8e-26
   * - pfet_01v8_hvt
     - 15
     - 0.538
     - 0.043
     - 0.316
     - 0.009
     - 1.1e-69
   * - pfet_01v8_hvt
     - 25
     - 0.201
     - 0.040
     - 0.318
     - 0.013
     - 1.4e-68
   * - pfet_01v8_hvt
     - 50
     - 0.437
     - 0.149
     - 0.325
     - 0.016
     - 1.2e-63
   * - pfet_01v8_hvt
     - 100
     - 0.314
     - 0.154
     - 0.338
     - 0.008
     - 1.3e-27

tests/test_tables.py checks the interpolation of the current and of charges cubic in every bias off the grid in each axis and in the last interval on a table whose corner values all differ, a lookup just past each end of each axis, the slope limit on a line rising in uneven steps and on smooth and falling lines, the axes of the module, a table loaded for another temperature than its own in both orders, and operating points of each device against the real tables, one inside and two in the end intervals of the gate, drain and body axes. tests/test_solver.py and tests/test_transient.py check a solution just inside and just past the gate edges, the drain edge and the forward body edge of the real tables, and the error that names the transistor. tests/test_table_check.py checks the bounds just inside and just past each limit.

Solver
------

cavmin/solver/dc.py reads the cell's subcircuit from the kit's sky130_fd_sc_hd.spice. VPWR and VPB are the supply, VGND and VNB ground, and the inputs are known voltages. The output and the inner nets are the unknowns. At every unknown node the currents into the devices sum to zero. A transistor carries its channel current from the higher to the lower of its two channel terminals (mirrored for the PMOS), and each of its drain and source junctions carries the junction current to the body.

A threshold shift ΔV_T enters as a gate shift, V_GS − ΔV_T for the NMOS and V_SG − ΔV_T for the PMOS, so a positive shift makes either device weaker.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Newton step limit
     - 0.1 V on each node separately, iterates kept between the rails
   * - convergence
     - every node step below 1 nV
   * - iterations
     - 50 per Newton run
   * - gmin stepping
     - 1e-3 S to 1e-18 S by decades, then zero, for cases that plain Newton misses

Each node's step is limited on its own. One scale on the whole step let a node pinned at a rail and pushing outward shrink every other node's step, and mux2i_1 with S at 0.756 V (A0 = 0, A1 = 1, VDD 1.8 V) then found no operating point in 50 iterations.

A transfer curve is 401 equal steps of the swept input from 0 to VDD with the side inputs at the levels of the arc state (101 in the Vmin failure test). Each point starts from a straight line through the solutions of the two points before (from the one point before at the second point of a run), and every tenth point starts from mid-supply again, so that no error can run far along a curve. A static gate has one operating point for each input, so the start changes only the number of Newton iterations, which falls from 5.0 a point from mid-supply to 3.1 for inv_2 at 0.19 V, and from 8.2 to 3.7 for nor3_1 at 0.27 V (64 curves of 101 points with random shifts, a probe of this work). tests/test_kernel.py holds the chained curves of nor3_1 below three quarters of the iterations from mid-supply, so that a start that is no longer taken shows. Where a point fails from the point before, the next point starts from mid-supply, and the failed point goes to gmin stepping from mid-supply. A case that does not converge raises NoConvergence with its supply and inputs. A solution is checked against the grid of both tables by its biases alone, without a further lookup, and a bias off the grid raises as a lookup would.

The Newton iteration, the table lookups and the assembly of the nodal equations run in a compiled kernel (cavmin/solver/kernel.py, numba, one thread), one case after another, with only the unknown rows and columns assembled and the small system solved by elimination with partial pivoting. A Jacobian that is singular stops its case unconverged, and gmin stepping takes it. The kernel evaluates the same bicubic patches, the same linear blend between V_BS planes and the same cubic junction spline as the numpy lookup of the tables, which stays as the reference: tests/test_kernel.py compares them off the grid in each axis and in the last interval of a table whose corner values all differ (within 1e-9 of the value), the kernel's Newton with a Newton written with the numpy equations at 40 random cases of inv_2 and nor3_1 (within 10 nV), and curves solved from the point before with curves solved point by point from mid-supply (within 10 nV), on a loop of inv_2 with both lobes at 0.20 V and on nor3_1 at 0.10 V, whose output stays within 12 mV of ground. Each axis carries a uniform index of its intervals, so a lookup steps at most a point or two from its hint instead of searching. numba is a requirement of the project. The kernel module raises on import where numba is missing, and there is no other path to fall back to. A case whose step is not a number never converges, and a solution that is not a number raises. The first run after a change of the kernel compiles it (about 20 s, and 30 s more for the transient's kernel) and caches it beside the module. Every compiled function sits in kernel.py, because numba checks a cached kernel against its own file alone, and a kernel in another file would keep stale lookups after an edit of kernel.py. The edge of the tables' grid reaches the kernel as an argument for the same reason.

Margins
-------

cavmin/margins.py serves both engines. VM is the crossing of y = f(x) with y = x. Where a non-inverting curve crosses three times, VM is the crossing whose slope exceeds 1, and any other count raises. The same rule takes the bump where an inverting curve's bump crosses y = x (mux2i_1's S state with pair 196 of the 3σ set at 0.25 V crosses at 64.82, 72.31 and 91.90 mV, and VM reads 72.31 mV), so a VM there can differ between the engines by tens of mV, which would fail the agreement.

The noise margin of an arc state comes from a loop of a driving instance y = f1(x) and a receiving instance x = f2(y), each with its own shifts. The plane is rotated by 45° for an inverting arc (u = (x − y)/√2, v = (x + y)/√2) and by −45° for a non-inverting one (u = (x + y)/√2, v = (y − x)/√2), and Z(u) is the difference of the two rotated curves on their common u range, evaluated at every sample point of either curve. Z = v2 − v1 for an inverting arc and v1 − v2 for a non-inverting one, so that in both the left lobe has Z < 0.

- Sign changes of Z count only across a dead band of 1 µV, so that the rails add no crossing.
- u_m is a rise of Z through zero (negative on its left, positive on its right), found by that rise and never by counting crossings. With mismatch a stable crossing can lie outside the common range.
- Each side is read outward from u_m up to the next crossing or the end of the common range. S1 is the largest −Z on the left and S2 the largest Z on the right. Where Z rises more than once, u_m is the rise with the largest min(S1, S2).
- SNM = min(S1, S2)/√2, and SNM ≤ 0 is a failure.
- A curve whose slope passes +1 (inverting) or −1 (non-inverting) somewhere runs back in u there, so it holds several v at one u. Z at such a u is the value nearest zero over the branches of both curves that span it, and zero where they give both signs. The branch nearest the other curve bounds the lobe, so the fold can only shrink a lobe, never widen it.
- A loop with no rise has lost bistability. Where a lobe has shrunk until its crossings merged, Z keeps a dip there (a valley left of the remaining fall, or a peak right of it), and the lost lobe takes that surviving extremum, so the margin passes through zero without a jump. Where the dip lies beyond the end of the common range, Z is still moving towards zero at that end, and the end sample stands for it. Where Z has no such dip at all (gain below 1 everywhere), each side takes its most negative lobe-signed Z.

For inv_2 under the nominal models the margin is −6.69 mV at 0.10 V and +17.79 mV at 0.15 V on both engines. tests/test_margins.py holds the hand cases: ideal and finite-gain piecewise-linear pairs in both rotation senses and with the lobes in both orders, a pair with gain below 1, a pair with one lobe gone, merged crossings just before and after the merge, a left stable crossing outside the common range, a µV wiggle at a rail, the dead band just inside and past 1 µV, and a three-crossing VM. The SNM of a cell is the least over its arc states (``margins.least``).

a2bb2oi_1 and buf_8 bring the non-inverting arc. The A1_N and A2_N arcs of a2bb2oi_1 pass through its inner NOR stage and follow their pin, as buf_8's single arc does, while its B1 and B2 arcs invert. With nominal devices at 0.20 V, buf_8's curve crosses y = x at 0.19, 59.7 and 196.6 mV on both engines, and VM is the middle crossing. The plan's figures of 13, 76 and 149 mV are those of ngspice's default gmin of 1e-12 S (13.3, 76.6 and 149.2 mV in the design review's run), whose leak pulls the output off both rails, while a gmin of 1e-16 moves VM by 0.03 mV from the project's 1e-15. tests/test_two_stage_cells.py holds these crossings, and requires the margins of a2bb2oi_1's A1_N and B1 arcs to be positive at 0.20 V (solver +40.1 and +24.3 mV) and negative with no rise at 0.12 V (−88.7 and −13.4 mV) on both engines. The loop of A1_N shows how a lost margin can jump. Its output high stays well short of VDD at low supply (96 mV at 0.15 V), so the curves part far from y = x beyond the upper stable point. With nominal devices the margin reads +0.28 mV at 0.152 V and −2.27 mV at 0.151 V, where the remnant of the upper lobe still leaves a peak in Z, and −54.2 mV at 0.150 V, where the peak has flattened and the side takes its most negative Z out at the end of the range. The sign is unaffected, so the searches are too, but a value near such a jump can differ between the engines by tens of mV where one engine still finds the peak.

mux2i_1 and xnor2_1 bring pins with both senses. S of mux2i_1 inverts with A0 = 0 and A1 = 1 and follows with A0 = 1 and A1 = 0, and each input of xnor2_1 inverts with the other input low and follows with it high. Each of these is an arc state of its own, with its own rotation, and the cell's margin is the least over all of them (six states for mux2i_1, four for xnor2_1). Their curves are the first to fold. As S of mux2i_1 rises, the inner inverter of S switches and its pull-up leaks into the output through the A1 transistor that is off, so the falling output rises again for a few mV with a slope above 1. Sample 24 of the 3σ set of 64 pairs at 0.25 V does so at 75 mV on both engines, and the margin code raised on it before folds were read. Over the 3σ set of 256 pairs from 0.10 to 1.80 V the solver finds folds in both S states of mux2i_1 at 0.20 to 0.30 V (the largest running back by 17 % of the curve's extent in u) and in the inverting states of xnor2_1 at 0.15 V (up to 47 %), and none in the other four cells. A fold of that size rules out a bound on folds as a check of the rotation sense, because a loop of gain 1.05 rotated in the wrong sense runs back by only 3 %. The sense is pinned by values instead: tests/test_arcs.py and tests/test_failure.py require 0.01 V from such a loop in its own sense and −0.70 V in the other, and tests/test_margins.py holds ideal curves with a tent, a dip and a bump in both senses and both orders, whose largest square of 13/30 V only the branch nearest the other curve gives, and a tent whose branches give Z of both signs. tests/test_non_unate_cells.py requires both engines to find the fold of sample 24 and to agree on its margin within 0.5 mV, and both xnor2_1 states of pin A to hold near Vmin on both engines with a value at least 20 mV away in the other rotation. On steep curves the two rotations measure nearly the same squares (102.5 against 109.0 mV for A with B = 1 at 0.30 V), and near Vmin they part (+10.5 against −12.9 mV at 0.15 V), so the sense shows in Vmin.

tests/test_snm_mismatch.py takes sample 1 of the project's 3σ Sobol set of 256 inv_2 pairs, whose left stable crossing at 0.40 V lies outside the common range (margin +114.3 mV), and requires its margin against supply from 0.05 V to 0.80 V to change sign exactly once on both engines. It also takes sample 1 of the 5σ set, which loses its right lobe beyond the end of the common range below 0.20 V, and requires its margin to rise with supply from 0.16 V to 0.21 V in steps of less than 15 mV (−33.1, −27.5, −15.3, −4.1, +0.8 and +5.7 mV). Before the end-sample rule the same loop read −58.4 mV at 0.19 V and then +0.8 mV at 0.20 V. Over all 256 pairs of the 5σ set from 0.05 V to 0.50 V every margin changes sign once, and the largest change over 10 mV is 22 mV, on a steep but continuous rise (pair 152 from −34.7 mV at 0.21 V to −12.4 mV at 0.22 V, in 1 mV steps without a jump).

The ngspice path
----------------

cavmin/spice/transfer.py writes the cell's transistors flat, each gate behind its own source ``vshift_DEVICE`` that holds ΔV_T with the sign of the device kind, and sweeps the input with ``dc`` for every case of a batch in one load, changing the supply, the side inputs and the shift sources with ``alter``. Each sweep runs half a step past VDD, because rounding can drop the last point, and the point count is checked. Each curve is written as a binary raw file and the plot is destroyed once written, so a failed sweep cannot hand on the previous one. A batch is cut into one load per worker. These loads run without ngspice's HSPICE compatibility, which every other deck keeps from the kit's recommended .spiceinit, and at reltol 1e-4. Under it a point of a cell's sweep took 27 to 39 Newton iterations against about 4, and at its default reltol one point of a2bb2oi_1 (B1 with A1_N = 0, A2_N = 0 and B2 = 1, sample 1 of the 3σ set of 64 pairs at 0.26 V) lay 0.13 mV from the curve converged at reltol 1e-5. The kit's tt models read the same in both modes, as converged curves agree within a few µV (0.1 µV at 25 °C and up to 5.2 µV at 15 °C in the design review's runs at reltol 1e-8). A reltol of 1e-5 or 1e-6 without the compatibility drove points of xnor2_1's B arcs into ngspice's transient operating point, which the runner refuses. tests/test_transfer.py holds a 201-point sweep of that a2bb2oi_1 state within 50 µV, a hundredth of the 5 mV bound on SNM below 0.5 V, of the compatible sweep at reltol 1e-5 (13 µV at this commit).

Agreement with ngspice
----------------------

``python -m cavmin agreement inv_2 nor3_1 a2bb2oi_1 mux2i_1 xnor2_1 buf_8`` (in ``make dc``) compares VM and SNM of both engines for every arc state at 25 °C and VDD of 0.10, 0.15, 0.20, 0.30, 0.50, 0.70 and 1.80 V, nominal and with 8 fixed mismatch samples. A sample shifts every transistor of both instances of the loop by +2σ or −2σ, with signs drawn once from a fixed seed and σ = A_VT/√(W·L) from the Pelgrom fit (A_VT of 10.47 mV·µm for nfet_01v8 and 4.81 mV·µm for pfet_01v8_hvt, so σ of 33.5 and 12.4 mV at the cells' sizes, doc/results/pelgrom.csv). Both engines sweep 401 points and use the same margin code. The bound is 10 mV on VM and SNM, and 5 mV on SNM at supplies below 0.5 V, which the plan sets as the solver's design target so that a Vmin of 10 mV keeps its margin. Every miss is listed by cell, arc, supply and sample, and fails the stage. In CI (``make test``), a2bb2oi_1, mux2i_1, xnor2_1 and buf_8 take the reduced sample instead: 0.20, 0.40 and 0.70 V, nominal and with the first two fixed samples. Each arc state's sweeps run in a folder of their own for each temperature, because a pin can have several arc states (three for each pin of a2bb2oi_1) and states that shared a folder read each other's curves.

.. list-table:: Worst errors at 25 °C, the full sample
   :header-rows: 1

   * - Cell
     - VM figures
     - SNM figures
     - Worst VM error (mV)
     - Worst SNM error (mV)
     - Worst SNM error below 0.5 V (mV)
   * - inv_2
     - 119
     - 63
     - +0.0017
     - +0.011
     - −0.0013
   * - nor3_1
     - 357
     - 189
     - +0.034
     - +0.070
     - +0.070
   * - a2bb2oi_1
     - 1428
     - 756
     - +0.159
     - +0.100
     - +0.100
   * - mux2i_1
     - 714
     - 378
     - −0.103
     - +0.081
     - +0.081
   * - xnor2_1
     - 476
     - 252
     - +0.094
     - −0.150
     - −0.150
   * - buf_8
     - 119
     - 63
     - +0.0006
     - −0.0028
     - −0.0028

The rows are from ``python -m cavmin --build build agreement inv_2 nor3_1 a2bb2oi_1 mux2i_1 xnor2_1 buf_8`` at commit 58647eb, the full sample of ``make all``, in a clean clone with two workers. The same command at commit 745b29d, on the wider tables with two workers, moved no worst error of a cell, arc, figure and supply by more than 0.0008 mV, and doc/results/solver_agreement_tt_25.csv gives them from that run, as the files of 15 and 100 °C give those of the temperature sample of the same commit, which moved by at most 0.0004 mV. The worst errors of a2bb2oi_1 fall on its A2_N arc at 0.20 V with ±2σ samples, those of mux2i_1 on the non-inverting S arc at 0.20 V, and those of xnor2_1 on the inverting A arc at 0.15 V, whose curves fold there. Against the run of 96f41a2, when the sweeps ran under ngspice's HSPICE compatibility at its default reltol, the solver's values of inv_2, nor3_1, a2bb2oi_1 and buf_8 are the same to every digit and ngspice's moved by at most 0.014 mV (nor3_1's SNM at 1.80 V). tests/test_solver_vm.py repeats the VM of inv_2 at 0.20 and 0.70 V against ngspice in a few seconds for the planted fault below.

``make dc`` also runs ``agreement --temp 15 --sample-set temperature`` and the same at 100 °C, on the tables of that temperature, for every arc state of the six cells at 0.15, 0.20 and 0.70 V, nominal and with the 8 fixed samples. The shifts are those of 25 °C, as the Pelgrom fit is made at 25 °C alone. Every figure meets its bound at both temperatures.

.. list-table:: Worst errors at 15 and 100 °C (mV), the temperature sample
   :header-rows: 1

   * - Cell
     - VM at 15 °C
     - SNM at 15 °C
     - VM at 100 °C
     - SNM at 100 °C
   * - inv_2
     - +0.0015
     - −0.0066
     - +0.0009
     - −0.0065
   * - nor3_1
     - +0.041
     - −0.037
     - +0.028
     - +0.024
   * - a2bb2oi_1
     - +0.131
     - +0.136
     - +0.048
     - +0.078
   * - mux2i_1
     - +0.119
     - +0.065
     - +0.079
     - +0.076
   * - xnor2_1
     - −0.132
     - +0.124
     - −0.063
     - +0.090
   * - buf_8
     - −0.0016
     - −0.0022
     - +0.0004
     - −0.066

These are from the same clone and commit (doc/results/solver_agreement_tt_15.csv and solver_agreement_tt_100.csv). Every SNM figure of the table but buf_8's at 100 °C lies below 0.5 V, where the bound is 5 mV. buf_8's −0.066 mV at 100 °C falls at 0.70 V. Below 0.5 V its worst there is −0.0002 mV.

A tenth of the gmin (1e-16 instead of 1e-15) moves inv_2's nominal VM at 0.15 V by 0.048 mV and its SNM by 0.072 mV in ngspice (tests/test_gmin.py, bound 0.5 mV).

Speed
-----

The solver's speed is measured by a benchmark and never asserted in a test. ``make benchmark`` (``python -m cavmin benchmark``, not part of ``make test``) times both engines on the same cases in one run on one machine and writes doc/results/benchmark.csv with the command and commit that made it. It needs the device tables, the Pelgrom fit and the ntv characterisation of ``make lib`` and ``make dc``, and the first-pass index of ``make transient``.

The solver's CPU time is that of its own process (``time.process_time``) after a warm-up call. The warm-up builds the cell's lookups and compiles the kernel, and its time is given in a column of its own. ngspice's CPU time is that of its finished runs, read from the resource usage of the child processes. ngspice is given its best form: every case of an arc state runs in one load and is changed by ``alter``. The stage forces one worker for these runs whatever ``CAVMIN_JOBS`` says, and raises where an arc state ran in more than one load. ``make benchmark`` sets ``OMP_NUM_THREADS``, ``OPENBLAS_NUM_THREADS``, ``MKL_NUM_THREADS`` and ``NUMBA_NUM_THREADS`` to 1, so that both engines run on one thread.

.. list-table:: Cases of the benchmark
   :header-rows: 1

   * - Kind
     - Cases
     - Unit
     - Target (ngspice CPU over solver CPU)
   * - DC
     - inv_2 at 0.20 V, nor3_1 at 0.27 V, a2bb2oi_1 at 0.25 V, mux2i_1 at 0.26 V, xnor2_1 at 0.25 V and buf_8 at 0.17 V, near each cell's Vmin, both instances of the 256 pairs of the 3σ Sobol set, every arc state, 101 input points a curve from 0 to VDD as in the solver's failure test
     - solved point
     - 10
   * - transient
     - each cell at 0.70 V, the middle slew and load of its ntv index (the first-pass index for a2bb2oi_1, mux2i_1, xnor2_1 and buf_8), the first arc state, rising input, the first 1 and the first 128 instances of the same set
     - sample
     - 3, for the batch of 128

The two engines must agree on the benchmark's own cases, so that a fast but wrong solver cannot pass. The largest VM difference over the curves and SNM difference over the loops, and the largest delay and slew differences, are written beside the speed. A difference past the bound of the agreement stages (10 mV on VM and SNM, 5 % on delay and slew) fails the stage once the file is written.

.. list-table:: CPU time of both engines on one thread
   :header-rows: 1

   * - Cell
     - Kind
     - Cases
     - Solver
     - ngspice
     - ngspice over solver
     - Target
     - Solver warm-up (s)
     - Largest difference
   * - inv_2
     - DC
     - 512 curves
     - 4.39 µs a point
     - 45.2 µs a point
     - 10.3
     - 10, met
     - 6
     - VM 0.0011 mV, SNM 0.0029 mV
   * - inv_2
     - transient
     - 1 sample
     - 33.6 ms
     - 370 ms
     - 11
     - none
     - 9.9
     - delay −0.016 %, slew +0.11 %
   * - inv_2
     - transient
     - 128 samples
     - 8.3 ms a sample
     - 17 ms a sample
     - 2.05
     - 3, missed
     - 9.9
     - delay +0.024 %, slew +0.14 %
   * - nor3_1
     - DC
     - 1536 curves
     - 9.09 µs a point
     - 65.8 µs a point
     - 7.25
     - 10, missed
     - 0.19
     - VM 0.025 mV, SNM 0.031 mV
   * - nor3_1
     - transient
     - 1 sample
     - 43.3 ms
     - 410 ms
     - 9.48
     - none
     - 1.9
     - delay −0.019 %, slew +0.089 %
   * - nor3_1
     - transient
     - 128 samples
     - 11.4 ms a sample
     - 21.5 ms a sample
     - 1.89
     - 3, missed
     - 1.9
     - delay +0.023 %, slew −0.12 %
   * - a2bb2oi_1
     - DC
     - 6144 curves
     - 16.8 µs a point
     - 105 µs a point
     - 6.27
     - 10, missed
     - 0.21
     - VM 0.06 mV, SNM 0.042 mV
   * - a2bb2oi_1
     - transient
     - 1 sample
     - 76.5 ms
     - 397 ms
     - 5.19
     - none
     - 2
     - delay −0.094 %, slew −0.034 %
   * - a2bb2oi_1
     - transient
     - 128 samples
     - 37.9 ms a sample
     - 27 ms a sample
     - 0.711
     - 3, missed
     - 2
     - delay −0.11 %, slew −0.037 %
   * - mux2i_1
     - DC
     - 3072 curves
     - 16.5 µs a point
     - 103 µs a point
     - 6.25
     - 10, missed
     - 0.19
     - VM 0.019 mV, SNM 0.021 mV
   * - mux2i_1
     - transient
     - 1 sample
     - 42.6 ms
     - 725 ms
     - 17
     - none
     - 1.6
     - delay −0.028 %, slew +0.054 %
   * - mux2i_1
     - transient
     - 128 samples
     - 29.2 ms a sample
     - 36.2 ms a sample
     - 1.24
     - 3, missed
     - 1.6
     - delay −0.038 %, slew −0.13 %
   * - xnor2_1
     - DC
     - 2048 curves
     - 19.4 µs a point
     - 111 µs a point
     - 5.73
     - 10, missed
     - 0.2
     - VM 0.019 mV, SNM 0.025 mV
   * - xnor2_1
     - transient
     - 1 sample
     - 67.8 ms
     - 492 ms
     - 7.25
     - none
     - 2
     - delay +0.0099 %, slew −0.06 %
   * - xnor2_1
     - transient
     - 128 samples
     - 43.6 ms a sample
     - 46 ms a sample
     - 1.05
     - 3, missed
     - 2
     - delay +0.025 %, slew −0.17 %
   * - buf_8
     - DC
     - 512 curves
     - 49.4 µs a point
     - 248 µs a point
     - 5.02
     - 10, missed
     - 0.2
     - VM 0.00082 mV, SNM 0.00099 mV
   * - buf_8
     - transient
     - 1 sample
     - 93.8 ms
     - 437 ms
     - 4.66
     - none
     - 1.9
     - delay −0.067 %, slew +0.011 %
   * - buf_8
     - transient
     - 128 samples
     - 56.1 ms a sample
     - 90.4 ms a sample
     - 1.61
     - 3, missed
     - 1.9
     - delay −0.066 %, slew +0.018 %

The figures are from ``CAVMIN_JOBS=2 taskset -c 4,5 make benchmark``, which runs ``python -m cavmin --build build benchmark`` with the thread variables at 1 and ngspice on one worker, in the work tree at commit 3030755, on the build folder of this work's full-sample runs, with the wider device tables and no other work on the machine. A run of the same stage at aae3b3a, while ``.ci/run`` ran on two of the machine's other cores, gave ratios of 0.8 to 1.4 times these on the DC and 128-sample rows (inv_2's DC 8.3, buf_8's 7.0) and a projection of 5.3 hours (42.6 CPU hours), as every absolute cost rose with the load, and was not kept. The run of f396d94 on the narrower tables, also beside ``.ci/run``, gave the DC and transient ratios that the last paragraph compares. ngspice runs without its HSPICE compatibility, which took about seven times the Newton iterations of a DC point and a sixth more time on a transient (row 9.4 of the design review), and each transient to 1.05 times the solver's settling time from the ramp start, in steps of 1/200 of it and without the limit on the slew that the comparison stage adds. The comparison stage runs to 1.5 times in steps of 1/400, and the shorter run moved ngspice's delay and slew by at most 0.02 % and 0.12 % (inv_2 and nor3_1, 128 samples, a probe of the design review of this work), while the comparison's settings cost ngspice about twice the time. The warm-up of each cell builds its lookups and compiles the kernel where it has not been compiled, so inv_2's holds the compilation of the clean clone and the charge patches of both tables, which the cells timed after it in the same process do not build again. ngspice's time includes one load for each arc state (about 0.3 s of CPU), which weighs on the one-sample rows, so those carry no target.

With ngspice in that form, the DC target of ten times ngspice is met for inv_2 alone (10.3) and missed for the other cells (5.0 to 7.2), and the transient target of three times ngspice at 128 samples is missed for every cell (0.71 to 2.1). The misses stand in signoff/pending. At f396d94 the DC ratios were 15.4 for inv_2 and 6.3 to 9.9 for the others, and the transient ratios 3.2 for inv_2 and 1.4 to 2.8 for the others. The solver's transient now takes up to a half more CPU a sample (buf_8 56 against 36 ms, a2bb2oi_1 38 against 28 ms), a fifth of it from the charges' cubic in V_BS (xnor2_1 in a side-by-side probe of this work), while ngspice's CPU a sample fell by about a quarter on the quieter machine. At 96f41a2, with ngspice under its HSPICE compatibility, the DC ratios were 31.6 to 82 and the transient ratios 1.2 to 3.4. The solver's transient steps are shared by the whole batch, and each step looks up twelve charge planes (three charges on four V_BS planes) and two current planes for each transistor at every Newton iteration, where ngspice evaluates each model once. a2bb2oi_1 carries ten transistors and five unknown nodes, and buf_8 twenty-two transistors, so their steps cost the solver most. Runs of the stage with other work on the machine's other cores have moved a single figure by up to a third.

Projected cost of the study
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same stage projects the CPU time of the study from evaluation costs measured in the same run, and writes doc/results/study_projection.csv. An evaluation is one sample at one supply over every arc state of the cell. The solver's cost is the CPU time of its failure test's margins over the 256 pairs at the benchmark's DC supply, divided by 256. ngspice's cost is that of the ngspice failure test's margins over the first 16 pairs (40-point curves, every arc state), ngspice's own CPU time read from its open session plus the margin code and file reading of the calling process. The guide's curves are solved before this timing and are counted as solver evaluations. The load of an ngspice search is measured on its own. mux2i_1 and xnor2_1 are not built, so each is given the largest measured cost per transistor and arc state, times its own transistors in the kit netlist and its arc states from its function.

.. list-table:: Cost of one evaluation, in ms of CPU
   :header-rows: 1

   * - Cell
     - Transistors
     - Arc states
     - Solver
     - ngspice
     - Source
   * - inv_2
     - 4
     - 1
     - 1.3
     - 14.8
     - measured
   * - nor3_1
     - 6
     - 3
     - 5.57
     - 58.3
     - measured
   * - a2bb2oi_1
     - 10
     - 12
     - 41.8
     - 353
     - measured
   * - mux2i_1
     - 10
     - 6
     - 20.6
     - 206
     - measured
   * - xnor2_1
     - 10
     - 4
     - 14.5
     - 133
     - measured
   * - buf_8
     - 22
     - 1
     - 9.38
     - 54
     - measured

The study runs each cell at twelve settings (15, 25, 50 and 100 °C at 3σ, 4σ and 5σ) with N = 4096 Sobol pairs. A set bisection evaluates every sample at the top of the range and at each passing halving, and one chunk of 16 at each failing one. With 7.5 of its 11 halvings passing on average it costs about 8.5N. The searches of ``make vmin`` at 25 °C and 3σ passed 6 (inv_2) and 8 (nor3_1) of their halvings, so this count is on the high side. One sample's own bisection costs 12 evaluations, the top and 11 halvings.

.. list-table:: Items counted for each cell
   :header-rows: 1

   * - Item
     - Evaluations
   * - unscreened set bisection
     - about 8.5N at each setting
   * - screened set bisection
     - counted as unscreened, an upper bound, because the screen is not built
   * - screen training
     - 64 one-state evaluations for each arc state and temperature
   * - per-sample prefix
     - 12 for each of the first 1024 samples at each setting
   * - final lo and hi
     - 2N unscreened at each setting
   * - worst sample bisection
     - 12 at each setting
   * - ngspice reference
     - set bisection of the 64-sample reference set in chunks of one, and 2.2 for each of its samples in the per-sample search from the solver's confirmed bracket (140 for inv_2 and 130 for nor3_1 over their 64 reference samples in the Vmin stage at 8b6691b; ``--ngspice-evaluations`` sets this count), at each setting, with one load for the set and one for each of 8 parts
   * - ngspice reference guide
     - solver curves of the guide, 64 samples at each of 12 supplies for each of the two ngspice searches, at each setting
   * - sampling schemes
     - per-sample Vmin of 256 Sobol and 256 kit pairs, at 25 °C only

The table builds at the other temperatures and the deck of the kit's draws are not counted. The costs are measured at 25 °C and at one supply near Vmin, and are taken for every temperature and supply. The wall time on one 8-core machine is the total CPU time over 8, as if every item spread evenly over the cores.

.. list-table:: Projected CPU hours of the study, all six cells
   :header-rows: 1

   * - Item
     - CPU hours
   * - unscreened set bisection
     - 10.8
   * - screened set bisection (upper bound)
     - 10.8
   * - screen training
     - 0.00663
   * - per-sample prefix
     - 3.82
   * - final lo and hi
     - 2.54
   * - worst sample bisection
     - 0.00373
   * - ngspice reference
     - 1.95
   * - ngspice reference guide
     - 0.477
   * - sampling schemes
     - 0.159
   * - total
     - 30.6
   * - on 8 cores
     - 3.83 hours against the limit of 4 hours, met

The figures are from the same run as the speed table above, with every cell measured. The two set bisections are the largest items, 71 % of the total, and a2bb2oi_1 alone takes 45 % of it (13.7 CPU hours), by its twelve arc states, and mux2i_1 22 % (6.8). The projection meets the limit in this run, at 3.83 hours on 8 cores (30.6 CPU hours), where the run of f396d94 missed it at 4.9 hours (39.5 CPU hours), because every cost measured lower on the quieter machine. A margin of 4 % lies well inside the spread between such runs, so the figure stays in signoff/pending until the study itself is timed. Without the screened bisections, which are counted at their upper bound, the total is 19.8 CPU hours, 2.5 hours on 8 cores. doc/results/study_projection.csv gives each item for each cell.

Two assumptions of the projection can move it. The bracketed ngspice search needs a solver per-sample Vmin for every reference sample, which the study has for its 1024-sample prefix alone, so the reference samples outside the prefix need a solver search of their own (12 evaluations each, a small item). A set bisection takes one chunk at each failing step only if every sample is ranked worst first, which the study must do by the margins at the last passing supply.

Stage times
~~~~~~~~~~~

The three stages that run the solver against ngspice were timed side by side on 2 cores, each stage at commit 2c6aee9 and then at commit d877e8e, one run right after the other, on the same cores (``taskset -c 0,1``, two workers), each on its own copy of the same device tables, Pelgrom fit and ntv index. The compiled kernels' cache was built before the runs. A clean clone compiles them once, in about 20 s for the DC kernel and 30 s for the transient's, in the first stage that uses each. Other work ran on the machine's other cores at the time.

.. list-table:: Wall time of each stage on 2 cores, in seconds
   :header-rows: 1

   * - Stage
     - 2c6aee9
     - d877e8e
     - Faster by
   * - DC agreement (``python -m cavmin agreement inv_2 nor3_1``)
     - 97.5
     - 65.1
     - 1.5
   * - transient (``python -m cavmin transient inv_2 nor3_1``)
     - 380.2
     - 64.3
     - 5.9
   * - Vmin (``python -m cavmin vmin inv_2 nor3_1``)
     - 613.5
     - 129.4
     - 4.7

Every figure of the three stages is the same at both commits to the digits written: the solver's VM, SNM, delays, slews and per-sample Vmin to all nine, the Vmin of both cells (186.3 and 261.0 mV) and every column of the Vmin summary, and ngspice's transient figures to 9e-9 of their value, as each ngspice run stops at a time taken from the solver's settling time. The transient and Vmin stages are more than twice as fast. The DC agreement stage is not. Its ngspice sweeps of 401 points take 25 to 50 Newton iterations a point at 0.10 to 0.20 V (19,662 iterations for one sweep of nor3_1 at 0.20 V), and they took about 69 s of the stage's 98 s at 2c6aee9 and about 56 s of its 65 s at d877e8e (the stage's own timing of its runs), so a faster solver alone cannot halve the stage. The ngspice loads are dealt their cases in turn, so that each load gets its share of the slow low supplies, and the loads of every arc state of a cell share one pool. The miss stands in signoff/pending.

At 58647eb, with ngspice's transfer curves run without its HSPICE compatibility, the same DC agreement stage took 17.9 s on cores 2 and 3 (``CAVMIN_JOBS=2``, the solver's kernels already compiled), against 97.5 s at 2c6aee9, so it now runs more than twice as fast. That run was not made side by side with 2c6aee9, and other runs of this work used the machine's other cores.

Transient
---------

cavmin/solver/transient.py adds charge to the nodal equations of the DC solver. At every unknown node the charge Q of the transistor terminals on that node and of the load capacitor on the output obeys dQ/dt + I = 0, with I the DC current into the devices. The terminal charges are the table's channel charges plus the overlap and junction charges above, looked up at the same shifted gate voltage as the current, and with drain and source exchanged where V_DS is negative. The supply and the inputs are known voltages.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - integration
     - trapezoidal on the node charges, backward Euler for the first step of every segment between breakpoints
   * - truncation error
     - h³·|d³Q/dt³|/12 from the third divided difference of each node charge, within 1e-3 of the node's capacitance times VDD plus 1 aC
   * - node move
     - at most 1 % of VDD in one step
   * - step
     - at most 1/20 of the segment, the first of a segment a further eighth of that, growth at most 2 a step
   * - Newton
     - 20 iterations a step, 0.1 V step limit on each node, every node step below 1 nV to converge
   * - iterates
     - within 0.40 V of the rails, the reach of the tables' forward planes
   * - cuts
     - a step that fails is halved, or shrunk as its error asks, and refused after 12 cuts in a row or below 2^−24 of the shortest segment
   * - run
     - at most 20,000 steps

The run starts from the operating point of the DC solver at t = 0, as ngspice starts a transient. The input is the straight ramp of the characterisation, from one rail to the other, whose 20 % to 80 % time is the slew times slew_derate_from_library, and its two corners are breakpoints that the steps land on exactly. A run ends at a given time, or at the first point after the ramp at which every output lies within 1 % of VDD of its DC value at the final inputs. A batch of cases, with its own supplies, shifts, loads and input levels, shares one time grid and one Newton loop, so a step is taken only when every case accepts it. The comparison batches every arc state, input edge, load and sample of one supply and slew together.

Delay and slew are measured from the solver's waveforms by cavmin/measure.py, the code that measures every ngspice waveform of the characterisation. The move limit is there for this measurement. With only the truncation error a step across the slowest edge could be as long as 1/20 of its 2.3 µs ramp, and the linear interpolation between points put the delay of inv_2 at that input 3.6 % early, although the points themselves were accurate (a run with 200 steps a segment moved the delay by 2.5 % and ngspice's by 0.1 %).

A node held at the iterate limit has not found its solution, so its step is cut. Without that rule, inv_2 with no load and a 0.2 ns input at 0.70 V, whose output overshoots by 0.38 V, crept on in steps of 1e-18 s.

The ngspice path
~~~~~~~~~~~~~~~~

cavmin/spice/ramps.py runs the same transients on the flat netlist of the DC path, each gate behind its shift source (cavmin/spice/ramps.sp). One ngspice load runs every case of an arc state, and the supply, the side inputs, the shift sources, the load and the input's PWL are changed by ``alter`` between transients. Every transient starts from its own operating point (no ``uic``). The ramp is cut into 20 equal PWL pieces as in the characterisation, with ``.option method=gear reltol=1e-4``, and the loads run without ngspice's HSPICE compatibility, like the transfer curves. Over the 128 ramps of inv_2's benchmark it gave the same waveforms to nine digits in a sixth more CPU time, and tests/test_ramps.py holds a ramp of inv_2 to the compatible one within 1e-6. Each case runs to 1.5 times the solver's settling time from the ramp start, in steps of 1/400 of that time but no longer than 1/50 of the solver's output slew, and must end within 1 % of VDD of the solver's final value. The second limit is there for a fast output edge under a slow input. a2bb2oi_1 from A1_N at 1.80 V with a 40 ns input switches its output in 0.37 ns, and ngspice in steps of 1/400 of the run gave a slew of 0.386 ns, 5.0 % above the solver's 0.366 ns, against 0.367 ns in steps ten times finer. With the limit it gives 0.3666 ns.

Agreement with ngspice
~~~~~~~~~~~~~~~~~~~~~~

``python -m cavmin transient inv_2 nor3_1 a2bb2oi_1 mux2i_1 xnor2_1 buf_8`` (``make transient``, in ``make test``) compares delay and slew of both engines for every arc state and both input edges at 25 °C. At 0.70 V it takes the first, middle and last slew and load of the cell's index of the written ntv library (build/char/ntv), nine points, and at 0.40, 1.10 and 1.80 V the middle slew and load of the same index (``--grid-supplies`` takes the nine points at other supplies too, see Ranges). CI leaves out 1.10 V. a2bb2oi_1, mux2i_1, xnor2_1 and buf_8 are not in the library yet. They take the index of the first pass of their ntv characterisation (``python -m cavmin index --corner ntv a2bb2oi_1 mux2i_1 xnor2_1 buf_8``, build/index/ntv), the seven geometric slews before any refinement and the loads of the kit's index. Refinement only adds points between these, so the first and last point are those that the library will have, and the middle one can move. Each point runs nominal and with 8 samples at ±2σ, the first eight distinct instances of the fixed pairs of the DC agreement (two pairs can share an instance). The error is the solver's value less ngspice's over ngspice's, and the bound is 5 % on delay and on slew. Every miss is listed by cell, arc, input edge, supply, slew, load and sample, and fails the stage. In CI, a2bb2oi_1, mux2i_1, xnor2_1 and buf_8 take the reduced sample: the first arc state of each pin and sense, both input edges, at the middle slew and load at 0.70 V, nominal and with the first two of the eight instances.

.. list-table::
   :header-rows: 1

   * - Cell
     - Supply (V)
     - Edges
     - Worst delay error (%)
     - Worst slew error (%)
   * - inv_2
     - 0.70
     - 162
     - −0.21
     - +0.13
   * - inv_2
     - 0.40
     - 18
     - −0.01
     - +0.00
   * - inv_2
     - 1.10
     - 18
     - −0.08
     - +0.18
   * - inv_2
     - 1.80
     - 18
     - −0.00
     - −0.02
   * - nor3_1
     - 0.70
     - 486
     - −0.24
     - +0.34
   * - nor3_1
     - 0.40
     - 54
     - −0.06
     - −0.06
   * - nor3_1
     - 1.10
     - 54
     - −0.10
     - +0.18
   * - nor3_1
     - 1.80
     - 54
     - −0.01
     - −0.04
   * - a2bb2oi_1
     - 0.70
     - 1944
     - +0.29
     - +0.08
   * - a2bb2oi_1
     - 0.40
     - 216
     - −0.10
     - −0.07
   * - a2bb2oi_1
     - 1.10
     - 216
     - −0.01
     - −0.03
   * - a2bb2oi_1
     - 1.80
     - 216
     - −0.03
     - −0.03
   * - mux2i_1
     - 0.70
     - 972
     - +0.25
     - +0.08
   * - mux2i_1
     - 0.40
     - 108
     - +0.72
     - −0.07
   * - mux2i_1
     - 1.10
     - 108
     - −0.01
     - +0.08
   * - mux2i_1
     - 1.80
     - 108
     - −0.03
     - −0.12
   * - xnor2_1
     - 0.70
     - 648
     - −0.11
     - −0.04
   * - xnor2_1
     - 0.40
     - 72
     - −0.92
     - −0.07
   * - xnor2_1
     - 1.10
     - 72
     - −0.01
     - −0.02
   * - xnor2_1
     - 1.80
     - 72
     - −0.03
     - −0.03
   * - buf_8
     - 0.70
     - 162
     - −0.05
     - +0.07
   * - buf_8
     - 0.40
     - 18
     - +0.10
     - +0.02
   * - buf_8
     - 1.10
     - 18
     - −0.04
     - +0.02
   * - buf_8
     - 1.80
     - 18
     - −0.00
     - −0.02

The figures are from ``python -m cavmin --build build transient inv_2 nor3_1 a2bb2oi_1 mux2i_1 xnor2_1 buf_8`` at commit f8bfa7d, the full sample of ``make all``, with six workers (doc/results/transient_agreement_tt_25.csv and transient_reach_tt_25.csv). The same command at d60d604, with the drain axis to 2.00 V, gave every worst error within 0.0003 % of these. Against the run of 58647eb on the narrower tables, with the charges linear in V_BS, the worst error of every cell, arc, input edge and supply moved by at most 0.006 % on delay and 0.16 % on slew. The largest move is that of a2bb2oi_1's A1_N falling with A2_N = 0, B1 = 0 and B2 = 1 at 0.70 V, whose worst slew error went from −0.08 % to +0.08 % as another edge became its worst. xnor2_1 at 1.10 and 1.80 V runs on the wider tables. A supply whose batch still leaves the tables is left out whole, its edges are listed with the solver's error, and the stage fails unless signoff/pending names it as plan:transient:CELL:VDD, and also where pending names a supply that ran and passed. The stage also fails where either engine takes a transistor past an edge of the tables (see Ranges). The reduced sample of CI, in ``.ci/run`` at d60d604, gave worst errors of −0.04 % on delay and −0.05 % on slew for a2bb2oi_1, −0.04 % and −0.03 % for mux2i_1, −0.02 % and −0.03 % for xnor2_1, and −0.03 % and −0.02 % for buf_8.

tests/test_transient.py holds the hand case, a single nfet_01v8 held in saturation at V_GS = 0.7 V discharging 10 fF from 1.8 V, whose time to 1.0 V must match the integral of C(V)/I(V) over the tables within 1 % (3.3399 ns against 3.3398 ns). It also checks charge neutrality of both tables, a step refused at the cut limit and naming its case and time, a Newton failure that cuts the step and leaves the delay within 0.5 %, a ramp whose corners fall between the natural steps, a node held at the iterate limit, the smallest step, and missing or garbled charge tables. The swapped_device_tables fault below is caught as before.

Transient speed
~~~~~~~~~~~~~~~

The Newton iteration of a step runs in a compiled kernel (``step_of`` in cavmin/solver/kernel.py, on the same lookups and nodal equations as the DC kernel), one case of the batch after another. For each iterate it assembles the node charges and their Jacobian from the table charges with the overlap and junction charges and the load, and the currents and their Jacobian. It then solves C + θ·h·G by elimination, limits each node's step to 0.1 V and clamps the iterate within 0.40 V of the rails. Once a case has converged off the clamp, the kernel looks up its charges, capacitances and currents once more at the solution, because the step control needs them there. It also flags a bias that lies off the tables, and the strict numpy lookups then raise their own error for it. A singular Jacobian leaves its case unconverged, so the step is cut, where the numpy iteration fell back on least squares. The step control stays in Python, unchanged, and takes the same steps as before. On the benchmark's batch of 128 samples of inv_2 both paths take 369 steps, 5 of them rejected, and 972 Newton iterations (a probe of this work).

The numpy assembly of Cell.charges stays as the reference. tests/test_transient.py compares the kernel's node charges and Jacobians with it at 300 random biases of inv_2 and of nor3_1, within 1e-9 of each case's largest value. It also compares one kernel step with a Newton iteration on the numpy lookups at 40 random cases of each cell, for backward Euler and for the trapezoidal rule. The node voltages must agree within 10 nV, the charges and capacitances within 1e-9 of the largest, and the node currents within 1e-9 of the largest transistor current, as node currents can cancel to far less.

``python -m cavmin transient`` solves a cell's batches, one for each supply and slew as before, in a pool of CAVMIN_JOBS worker processes, the batches with the most cases first. The pool is forked after the kernel has compiled, so every worker inherits the packed tables and the compiled code. The ngspice runs follow, as before.

The transient's kernel compiles on its first use, in about 30 s, and numba caches it beside the module. Its node charges and its check of the grid are compiled as calls of their own rather than inlined, which halved the compile time at no measured cost in speed.

A case's figures depend on the batch it is solved in, because the batch shares one time grid: a case solved alone instead of in its batch of 128 moved its delay by up to 0.05 % and its slew by up to 0.23 % (a probe of the design review of this work). The batches of the comparison are the same as before (one for each supply and slew), so its figures have not moved, but a change of the batches needs a new baseline of the figures.

In the side-by-side run of the stage times below, the stage's solver time fell from 344 s to 20 s while ngspice's stayed at 51 to 55 s of CPU. Of what remains, most is ngspice, and about 13 s is the building of the charge patches of both tables in one process before the pool is forked.

Planted faults
--------------

tests/faults/swapped_device_tables.patch makes the solver use the NMOS current table for the PMOS of inv_2 and the PMOS table for its NMOS. signoff/cavmin.toml lists it as a [[fault]] whose command runs tests/test_solver_vm.py, which fails on the VM of inv_2 at 0.20 V (140.3 mV against 59.7 mV in ngspice on a planted copy of this work).

tests/faults/channel_charges_only.patch makes the tables' lookup of total charges return the channel charges of the DC sweep alone, without the overlap and junction charges, which is the error that the first transient runs of this work made. The compiled kernel reads the same overlap and junction charges from the tables, and tests/test_kernel.py holds its lookup to this one. It is listed as a [[fault]] whose command runs tests/test_extrinsic.py, which fails on the capacitances against an ngspice ``ac`` run (C_gg of the nfet_01v8 0.303 fF from the table against 0.623 fF from ngspice at the first bias, on a planted copy of this work). The hand case of tests/test_transient.py cannot catch this fault, because its integral takes the same table charges as the solver.

tests/faults/transient_channel_charges.patch makes the same error in the transient's own assembly of node charges in the compiled kernel, which takes the channel charges while the tables still carry the rest. It is listed as a [[fault]] whose command runs the hand case, which fails (3.263 ns from the solver against 3.340 ns by hand, on a planted copy of this work), while tests/test_extrinsic.py passes.
