Characterisation
================

CAVMIN writes one NLDM Liberty per corner from ngspice transients of the kit's own cell netlists. The netlist of a cell is its subcircuit in the kit's sky130_fd_sc_hd.spice, simulated as it stands, and the device models are the kit's combined set. The shipped Liberty of tt_025C_1v80 gives the units, the delay and slew thresholds and slew_derate_from_library. At a corner that the kit ships, its tables give the index values. Nothing else of a shipped Liberty enters a written file.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process section
     - VDD (V)
     - Temperature (°C)
     - Library
   * - ntv
     - tt
     - 0.70
     - 25
     - cavmin__tt_025C_0v70
   * - ss_n40C_1v28
     - ss
     - 1.28
     - −40
     - cavmin__ss_n40C_1v28

The model deck of a corner (build/models/PROCESS.spice) holds the ``.param`` and ``.include`` lines of the matching section of the combined sky130.lib.spice, with absolute paths, because ngspice takes far longer to load the section through ``.lib`` (4.6 s against 0.25 s for one operating point of an nfet_01v8 on this machine, timed with ``time``). tests/test_model_deck.py sweeps both device kinds through both forms and requires every printed drain current to agree to all ten printed digits. Every deck sets ``.option gmin=1e-15``, and so does signoff/cavmin.toml for the sign-off runs.

Decks and measurement
---------------------

A characterisation run is one ngspice deck (cavmin/spice/transient.sp) for one arc state of a cell, holding up to 24 grid points. An arc state is an input pin that switches while the other inputs are held at levels under which the output follows it, taken from the Liberty function of the cell (cavmin/arcs.py). The supplies VPWR and VPB are at VDD, VGND and VNB at 0 V, the side inputs are DC sources and the load is an ideal capacitor. Between points only ``alter`` changes the input source and the load.

Each point runs two transients, one for the rising and one for the falling input, each from its own DC operating point. The DC start is the steady state that a cell reaches after any history, and it is the slowest start where a stack keeps charge on its inner nodes: nor3_1 at ss_n40C_1v28 with 0.5 fF and 10 ps rises in 655 ps from its operating point, but in 557 ps when A has been high for only 1 ns, 586 ps after 5 ns and 618 ps after 100 ns (the decks of tests/test_start_state.py, run at commit 22e9604, with a 100 ns pulse added; the test pins the order). The library therefore holds the slow, history-free figure. A fresh simulation that reaches the same state through a short history can find such a delay faster, by 15 % in this case, and by more at ntv, where the stack's inner nodes take far longer to reach their DC state. The input is a straight ramp from rail to rail whose 20 % to 80 % time equals the index slew times slew_derate_from_library. The ramp is written as 20 equal steps of a piecewise-linear source, so that each corner forces a time point and the input charge is integrated finely over the ramp however long the time step is elsewhere. Without them a fast ramp into a heavy load was sampled at its two ends only, and the falling-input charge of inv_2 at ss_n40C_1v28 with 0.145 pF came out 5.1 % below the same charge at the lightest load. The waveform of each transient is written with ``wrdata``, and cavmin/measure.py takes from it the delay (50 % of the input to 50 % of the output) and the output slew (20 % to 80 %, divided by the derate). The same code measures every waveform of the project. tests/test_second_simulation.py compares it at one point of inv_2 at ntv (2 ns, 10 fF) with ngspice's own ``.meas`` on a hand-written deck, both edges, within 1 %.

A run fails when ngspice exits non-zero, prints an error line, reaches an operating point only through its transient fallback, or leaves a waveform unwritten, and the failure names the run folder. No value is ever put in place of a failed run, and a stage writes its output only after all its runs have succeeded. The limits are counts. A transient whose stop time over its step would pass half the time-point limit is refused before it runs, and the written waveform is counted again afterwards.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - points in one deck
     - 24
   * - time points in one transient
     - 100,000
   * - doublings of a settling window
     - 4
   * - rounds of midpoint refinement
     - 2

Settling windows
----------------

A first pass runs every arc state at the smallest slew over all index loads, first in the corner's long window (20 µs at ntv, 200 ns at ss_n40C_1v28), then again in a window of six times the delay plus slew that it found for each load and input edge. The time step of a transient is a hundredth of the larger of that delay plus slew and half the input ramp, so it follows the edge that is being measured. A point whose output has not settled within 1 % of its rail at the end of a transient is run again with the window doubled.

Timing groups and tables
------------------------

One timing group is written for each related pin and sense, without ``when``, as the kit's Liberty has them. Each entry of its cell_rise and cell_fall tables is the delay of the slowest side state that allows that sense, and the rise_transition and fall_transition entries are the slews of that same state. Pin capacitance is the charge drawn from the input source over a whole transient divided by the swing, at the first grid point, the largest over the side states. rise_capacitance comes from the rising input and fall_capacitance from the falling one, and capacitance is their mean. Leakage and internal power are not written yet (signoff/pending).

Grids
-----

At ss_n40C_1v28 the grid starts from the kit's own 7 × 7 index values of the cell, so that sign-off can compare the tables with the kit's. The kit's grid alone misses the bound between points (inv_2 rise_transition at 0.427 ns and 0.5 fF by 8.2 %, from the midpoints of a build of commit 22e9604 compared by the design review), so the written grid adds points and keeps every kit value (tests/test_samples.py). At ntv the loads are the kit's load index of the cell at tt_025C_1v80, and the slew index is seven geometric steps from the smallest output slew of the first pass divided by 1.25 to the largest times 1.25. The characterisation raises when an output slew of the finished tables lies outside the ntv slew index.

Both grids then gain points where a midpoint misses. Every midpoint of every interval in each axis, and every cell centre, is simulated and compared with the bilinear lookup of the current table (cavmin/liberty/interpolate.py, the lookup of OpenSTA and of sign-off). A midpoint along one axis that misses the refinement target of 3 % or 1.5 ps adds its index value to that axis, and a centre that still misses adds both. After two rounds the midpoints are compared once more against the bound of 5 % or 2 ps, and a miss of the bound leaves the cell out. The target is tighter than the bound to leave room for a fresh simulation with other solver tolerances, but it is not always met after two rounds: the largest share of the bound left at a midpoint is 0.75 (grid_ntv.csv), while re-running the decks of 8 ntv and 7 ss_n40C_1v28 runs with reltol 1e-6 and a tenth of the step moved their points by up to 0.21 of the bound (a one-off run during the design review, not kept).

Off-grid check
--------------

For every delay and slew table the off-grid check (cavmin/checks/offgrid.py) runs ngspice directly at six points: off the grid in index_1 alone, in index_2 alone, in both, in the last interval of index_1, in the last interval of index_2, and in the last interval of both. The off-grid shares of an interval are 0.37 and 0.61, away from the midpoints that the refinement already ran. The table's bilinear value must lie within 5 % of the direct result, or within 2 ps where that is more. The check runs at both corners.

The same runs give the charge that each input draws. Its rise_capacitance and fall_capacitance must lie within 5 % of the largest charge over swing of its side states at each of the six points. This bound is the project's own, well inside sign-off's factor of 1.35. It can be tight because the charge of a whole transient depends mainly on the states before and after it, so it moves little with slew and load. An inner node of a stack that settles more slowly than the output moves it by about 2 % in nor3_1.

A cell any of whose tables or capacitances misses at a midpoint or an off-grid point is left out of that corner's Liberty whole, because OpenSTA would silently drop the paths through a missing arc of a cell that is still in the library. Each miss is written to build/check/left_out_CORNER.csv with its measured error, and ``python -m cavmin listed`` fails unless signoff/pending holds exactly one row ``cavmin:liberty:CELL/CORNER/present`` for each left-out cell, stating its worst miss, and no such row for a cell that is in the library.

Results
-------

The tables of doc/results/ are written by ``make report`` from the build named on their first line. grid_CORNER.csv gives the index sizes and ranges, the number of points run (two transients each) and the largest share of the bound taken by any midpoint. offgrid_CORNER.csv gives, for each table, the off-grid point that takes the largest share of the bound, and capacitance_CORNER.csv does the same for each pin and edge. left_out_CORNER.csv lists the cells left out, and is empty at both corners.

The figures below come from ``make test`` and ``make report`` at commit af8b17a, whose tables are those of doc/results/. Shares are of the bound of 5 % or 2 ps, or of 5 % for capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Grid (slews × loads)
     - Points run
     - Worst midpoint share
   * - ntv
     - inv_2
     - 21 × 16, 0.28 ns to 1.38 µs, 0.5 fF to 331 fF
     - 1278
     - 0.68
   * - ntv
     - nor3_1
     - 18 × 9, 0.57 ns to 1.40 µs, 0.5 fF to 52 fF
     - 1806
     - 0.75
   * - ss_n40C_1v28
     - inv_2
     - 16 × 13, 10 ps to 5 ns, 0.5 fF to 192 fF
     - 775
     - 0.47
   * - ss_n40C_1v28
     - nor3_1
     - 10 × 7, 10 ps to 5 ns, 0.5 fF to 21 fF
     - 741
     - 0.57

.. list-table::
   :header-rows: 1

   * - Off-grid check
     - ntv
     - ss_n40C_1v28
   * - worst delay
     - nor3_1 C to Y fall, last interval of index_1: −0.67 % (share 0.13)
     - nor3_1 C to Y fall, off-grid in both: −1.07 %, −2.2 ps (share 0.21)
   * - worst slew
     - nor3_1 A to Y fall, off-grid in index_1: +1.73 % (share 0.35)
     - nor3_1 A to Y fall, off-grid in both: −1.24 %, −0.9 ps (share 0.25)
   * - worst pin capacitance
     - nor3_1 A rise: −1.34 %
     - nor3_1 A rise: −0.60 %
   * - cells left out
     - none
     - none

The sign-off run compares the ss_n40C_1v28 tables with the kit's at the kit's own index points. On the build of commit af8b17a it found a median error of 18.4 % over 1672 entries against the bound of 25 %, with nor3_1 furthest at 19.4 %. Taken table by table, the falling tables lie further from the kit's than the rising ones (inv_2 cell_fall about 26 %, in a one-off comparison during the design review), which matters for cells added later. The kit ships no tables at ntv, so that corner is judged by the off-grid check and by sign-off's own simulations alone. Over whole paths the ntv tables miss the bound of 10 %: a chain of inv_2 and nor3_1 with a falling input is timed faster than ngspice finds it, because a real driver's output is not the linear ramp of the tables.
