Logic block failures
====================

Delay cells are short
---------------------

The first plan for clkgen assumed a few delay cells would cover the 10 to 15 ns from the
clock edges to trk and sel_en. In a chain of ten at every corner, dlygate4sd3_1 gives
0.26 to 0.40 ns a cell and clkdlybuf4s50_1 gives 0.27 to 0.53 ns, so the line needs 38
cells (304 MOSFETs). The two types also move oppositely at ss_cold (dlygate4sd3_1 gets
faster, clkdlybuf4s50_1 slower), so we alternate them and the taps barely move between tt
and ss_cold. The fast corner sets the length, because sel_en must fall at least 10 ns
after the rising edge at ff_hot.

Bench too slow with a fine step
-------------------------------

The logic bench first took more than ten minutes. A 20 ps step in ``.tran`` also caps the
internal step, so the 490 ns quiet half periods were crossed in 20 ps steps. With a 10 ns
print step and a 50 ns ceiling the edges are still resolved by the truncation error
control, and a run at 1 MHz takes under a minute and a half.

Deck parameters in the control block
------------------------------------

``meas ... val={dvdd/2}`` inside ``.control`` fails, because braces are only expanded in
the netlist. The bench takes the half supply and the clock period from vectors after the
run (``v(dvdd)[0]`` and a source holding ``{tclk}``) and passes them as ``$&name``.

Select drivers sized for 40 fF
------------------------------

The select drivers (nor2_1 and inv_1) were sized for about 40 fF on each line. The ladder
switches now present up to 0.57 pF on a sel line and 2.4 pF on a sel_b line, and 1.7 pF on
pre_b. With those loads in the bench, sel_b takes about 35 ns to reach 90 % of dvdd after
sel_en falls, while trk rises 1.5 ns after sel_en, so a segment pfet and the precharge
switches conduct together for several nanoseconds. This is still open. Larger drivers
alone are not enough, because trk follows sel_en too closely; trk has to move later too.

Precharge released by timing alone
----------------------------------

Stronger select drivers do not close the gap on their own. The sel_b release still moves
by several nanoseconds between corners and with every ladder resize, and trk follows
sel_en by only 1.5 to 2.5 ns. There is also a race when calibration ends: cal_int falls
a flip-flop delay after sel_en, so ``pre = trk & !cal_int`` can rise while segment 8 is
still connected. We now gate pre and pre_b with ``sel_idle``, which is high only when a
nand4/nor4 tree sees every sel_b line above its threshold, followed by one delay cell as
margin for the far ends of the wires. Because each sel_b line is driven from its own
sel line, a released sel_b also means the sel line is already low. The other direction
is interlocked too. The decoder is enabled by ``sel_go = sel_en & pre_b & !pre``, so no
segment switch can close until both precharge gates have been seen off. The sel_b
inverters are sized from the ladder's gate area (inv_4 above 1.15 pF, inv_2 above
0.3 pF) and pre_b gets a buf_4, so pre still rises 15 to 21 ns after the clock edge.

Interlock over the transistor budget
------------------------------------

The interlock, the larger sel_b inverters and the pre_b buffer add about 140 MOSFETs,
which put the four cells near 1400 against a limit of 1330. The 38-cell delay line in
clkgen was the obvious place to save. It now has 20 cells and each clock edge goes
through it twice. An edge of ck launches a pulse through an xor2 (``ck ^ early``). The
pulse's leading edge at the end of the line opens a dlxtp latch that loads ck into
``early``, which ends the pulse, and the trailing edge opens a dlxtn latch that loads
early into ``late``. So early and late follow ck by one and two line delays. sel_en
falls when tap d16 drops on the second pass, a few cells before late rises. The line
and the two latches cost 206 MOSFETs instead of 304.

Precharge delay measured in a calibration track
-----------------------------------------------

The first pre_rise_delay figure read 1018 ns at tt. Its measure started at the rising
edge before the calibration conversion, where pre stays low for a whole track, so it
found the edge one period later. The measure now starts before an ordinary track.

Output flip-flops missed a capture in the logic testbench
---------------------------------------------------------

With the register clock moved to the second pass of the delay line, the logic testbench at
ss_cold reported eight code errors. Two output flip-flops (d6 and d4) kept a 1 while their D
inputs had been 0 for half a microsecond. The testbench ran at ngspice's default trtol of 7 and
took its steps through the clock edge. At trtol 2, the setting of the whole converter, the same
deck gives no code error at any corner, so the testbench now sets trtol 2. The flip-flops are the
kit's, and nothing in the circuit changed.
