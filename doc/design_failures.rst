Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and its fix. Figures are schematic-level simulations at tt unless a corner is named.

Buffer linearity of the first cut
---------------------------------
The first buffer reached −46.5 dBc of static HD3 at tt. With unity gain and resistor loads the pair current is modulated by the output swing over the load drop (about 0.62 at a 0.24 V drop), and its cubic term scales with that ratio squared. The cross pair sat in weak inversion and switched fully over the input range, so it subtracted a square wave. The cross pair was given a cubic term that cancels the main pair's over the input range (see the odd lever below), and the static HD3 at tt fell to −75 dBc.

Tail current spread over corners
--------------------------------
With 0.5 µm tails the tail current followed the pair's source node, so the current spread 2.7 times from ss_cold to ff_hot. The tails were lengthened to 2 µm and each bias diode was given the length and finger width of its tails. The gain now stays within 0.9% of unity at the three corners. In this PDK the mirror ratio depends on the finger width as well as on W/L.

Tail gates that remembered the signal
-------------------------------------
The first tail arrays switched the fixed device's 17 pF gate through a 0.3 µm pass device. Every hold step of the pair's source node kicked that gate through Cgd, and the kick decayed over hundreds of nanoseconds, so the output carried up to 4 mV of the previous samples and the thru run showed −35 dBc of HD3. The fixed gate now sits on the tail bias directly, both tails of a pair share one switched bias node (the source kicks of M1 and M2 cancel on it), and the unit pass devices are 2 µm wide. After a step the output settles to within 0.2 mV in one hold phase.

Thru transient started from a failed operating point
----------------------------------------------------
The thru deck first started its clock low. The hold nodes then had no DC path, the operating point failed, and ngspice fell back to a transient operating point that left the 35 pF tail bias node unsettled for tens of nanoseconds. The held samples carried a drifting common mode and −33 dBc of HD3. The clock now starts in track, the operating point converges, and the same run shows a 0.37 mV residual against the input.

Search sweeps of the whole channel
----------------------------------
A DC sweep of the whole channel over the 64 DAC codes took 25 s, mostly in the 611 devices of the DAC trees, so 96 iterations would have taken 40 minutes. The search now sweeps the buffer and bias alone, with their inputs at the hold levels that one sweep of the whole path recorded. The channel instantiates the bias and the buffer first, so the buffer deck draws the same mismatch values from the same seed. Each trim run checks this against the whole path at reset codes, and a difference over 100 µV fails the run.

Codes that toggled by two LSB
-----------------------------
With steps floored at 1 LSB, each floor step moves p1 or p2 by 2 LSB, and a gain or offset estimate is practically never exactly zero. The codes then toggled by 2 LSB forever and never stayed within 1 LSB of their final value. Each estimate now has a dead zone wider than half of what a floor step moves it, and a code whose estimate lies in its dead zone holds.

Odd lever parallel to the gain lever
------------------------------------
One LSB of p3 + p4 moved the gain by −0.028% and h3 by −10 ppm, while one LSB of p1 + p2 moved the gain by +0.025% and h3 by about +8 ppm through the load drop. With the gain held by p1 + p2, the odd lever was left with about −1 ppm per LSB, and on the trim bench at tt the codes ran to the rails. The cross pair is now 40/0.26 µm near weak inversion with its own Rx (gm·Rx/2 near 1), and its tails have the main tails' length with a fixed part of 1530 units. One LSB of p3 + p4 now moves the gain by −0.006% and h3 by −8 ppm, the lever at constant gain is −5 to −6 ppm per LSB over the whole code range at tt, and the search at tt settles within 10 iterations. At ss_cold the lever is still under 1 ppm per LSB and changes sign, and at ff_hot its range does not reach the untrimmed h3, which is open.

Boot switch stress and speed
----------------------------
The first boot switch reached 1.345 V across Mcb at ff_hot and a 45 ps gate fall at ss_cold, where it tracked a 0.3 V step to within 10.5 mV only. A larger boot capacitor (1 pF), a 26 µm switch, a 72 µm cascode over a 24 µm discharge device and a skewed clock buffer meet the ss_cold speed (39 ps, 0.94 mV). Mcb still reaches 1.337 V at ff_hot and Mcas 1.39 V at tt, which is open.

KLU and the compiled models
---------------------------
ngspice's KLU solver reports a singular matrix on the noise nodes of the PDK's compiled MOS models in a DC sweep. The default sparse solver is used.

Gain mismatch beyond the gain lever
-----------------------------------
At tt, two of the eight fixed-seed mismatch samples start with gain errors of +5.0% and −2.8%, beyond the ±3.2% that p1 + p2 can reach, so their gain codes pin at a rail. The gain is set by the ratio of the loads to Rs, and both are small rppd resistors (2 × 1 µm and 2 × 0.81 µm) whose mismatch is large. This is open. The resistors need several times their area at the same value, with the bias resistor widened alike so that gm·R keeps tracking.

Bypass level at ff_hot
----------------------
At ff_hot the DAC span read through the bypass is 0.599 V, 0.11% short of the DAC's own span, although the hold nodes are pulled to vss in bypass. The disabled buffer still leaks onto its outputs, and the leakage depends on the output level, so it compresses x. The search trims y to this x, which leaves the gain 0.1% off at that corner. This is open.

Feedthrough dummies behind the switch
-------------------------------------
When the sampling switch grew from 20 µm to 26 µm for the ss_cold edge, the crossed dummies at the top level stayed at 20 µm, so their off capacitance no longer matched the switch's and the hold-mode feedthrough no longer cancelled. The dummies now have the switch's size, and a test compares them with the switch in the schematic.

Path sweeps that switched a whole tree
--------------------------------------
A DC sweep of the calibration path stepped the DAC code in binary order, so at codes such as 31 to 32 every tree level switched at once and ngspice fell into gmin stepping at 11 to 25 of the 64 points. The sweep now steps the code in Gray order, so one level switches between points, and the results are put back in code order. At tt with the first DAC the path sweep fell from about 120 s to 53 CPU-s, and the whole trim from 6.9 to 3.7 minutes.

Search that measured a known cycle
----------------------------------
The search ran all 96 iterations although its sweeps are deterministic, so after the codes settled each iteration repeated the last one. The search now stops once codes, steps and last signs repeat, and writes out the rest of the cycle, which gives the same history and ``iterations`` as the full run (``tests/test_search.py``).

Thru record out of its periodic steady state
--------------------------------------------
With four periods of lead-in the tt record's tone amplitude rose by 0.074% from the first to the last 16 samples. A 265 ns run showed sample k and sample k + 64 apart by 476 µV at k = 4 and by under about 100 µV from k = 16 on. The record now starts after sixteen periods, and the SFDR at tt of the first-cut buffer moved from 62.6 to 63.5 dB with it. The thru post fails a record whose gain or output common mode still moves by more than 0.05% or 1 mV.

Single-device DAC trees
-----------------------
A tree node whose newly selected device is driven by a bit inverter floats during the Newton steps while that inverter moves, and tens of picoamps out of the DAC outputs then sent DC sweeps into gmin stepping. Each node now has a transmission gate on one side, and both trees take the bit from the pin, so the newly selected side always has a device driven by the bit itself. Driving the gate from the inverted bit instead brought the floating nodes back (52 gmin events at tt).

Unbalanced DAC switch cell
--------------------------
With the two sides of the switch cell sized 1 µm and 2 µm, the gate charge of a flipping bit dipped the outputs by 47 mV, settling took 912 ns at tt and 1149 ns at ss_cold, and ss_cold showed decode errors. The cell's devices are now sized so that their gate charges cancel.

Stale DAC netlist
-----------------
The DAC netlist did not depend on the switch cell's schematic, so an edit to the cell left it stale. The Makefile now lists every subcell that xschem netlists into a parent.

Load drop over corners
----------------------
With a constant-gm bias the load drop scales about as 1/(µR), so it rose 1.8 times from ss_cold to ff_hot, and the tail mirror added 15% because its diode saw its own gate voltage while the tails saw the pair's source. The loads were cut to 0.74 of their value with Rs and Rx retuned, and a replica of M1 now holds the diode's drain at the pair's source voltage.

Mismatch breakdown by switching groups off
------------------------------------------
With ``mm_ok=0`` on one device group, the mismatch draws of every later device change too, so the other groups no longer hold their values. Contributions were taken with one group on at a time, over 24 seeds. The gain is set mostly by the bias core (1.1 to 1.5% sigma) and the offset by the input pair (3.4 mV sigma).

Disabled buffer on the pins
---------------------------
At ff_hot the disabled pair (about 180 nA) and the core-device headers (about 100 nA) leaked from the output pins, and the bypass gates' resistance varied from 3 to 9 kΩ with level, so even a constant leak moved x. In bypass four PMOS devices now lift the pair's sources to vdd, the headers are thick-oxide devices, and each bypass gate carries an NMOS in parallel. The pins see about 6 nA at ff_hot and ``bypass_level`` fell from 74 to 6.4 µV.

Thick-oxide headers at ss_cold
------------------------------
The thick-oxide headers' resistance rises at ss_cold, where their overdrive is smallest, and it adds to the loads, so the untrimmed gain rose to 1.051 at ss_cold, beyond the reach of p1 + p2 at the time. The gain lever was widened (below).

Cross-pair cancellation over corners
------------------------------------
The main pair's cubic term scales with the inverse square of the load drop, while the correction of the cross pair near weak inversion stays roughly fixed, so the untrimmed h3 swings from about −7160 ppm at ss_cold to +1099 ppm at ff_hot. A narrower cross pair (19 µm) sets h3 near +280 ppm at tt but moves h3 by only −0.3 ppm per LSB of p3 + p4 itself, so the odd lever acts mostly through the gain lever's side effect and the search drives p3 and p4 to a rail. The 40 µm pair of the first cut, with the new loads, gives +10800 ppm at tt and −81 ppm at ss_cold. This is open.

Cascode drain stress at the sampling edge
-----------------------------------------
The switch gate only starts to fall once mid is a threshold below vdd, so the cascode's Vds peaks near g − (vdd − Vth), which a weaker discharge device does not lower. The cascode now sits in an isolated p-well with its body on mid and is 96 µm wide, and a smaller boot capacitor lowers the peak of g, which brings 1.44 V at ss_cold down to 1.29 V.

Bottom-plate undershoot at the start of track
---------------------------------------------
The isolated well's capacitance on mid slowed the precharge of the gate, so Mcb released the bottom plate before Min held it, the plate fell to −0.25 V and Mx saw 1.42 V. A weaker MB1p delays Mcb's release and a weaker MI1p delays trk, which keeps the plate within 50 mV of vss.

Operating point lost in track at ss_cold
----------------------------------------
With the clock high, the switch gate and the boot capacitor's top plate sit near vdd held only by leakage, and at 0 °C Newton and every stepping method failed, so ngspice fell back to a transient operating point. Nodesets on every node of the channel did not help. A 0.3/2 µm PMOS from vdd to the top plate, gated by the bottom plate, gives them a DC level and draws well under 1 µA in track. The switch's on-resistance rose from 47 to 68 Ω at tt with the smaller boot capacitor and this keeper.

Gate fall at ss_hot
-------------------
The crossed corner ss_hot (ss, 1.14 V, 85 °C) gave a 42 ps gate fall, which the three locked corners had not shown. The discharge device is now 40 µm wide, which gives 36.8 ps there.

Flat untrimmed gain, attempt not taken
--------------------------------------
A 2240 µm thick-oxide header (8 Ω against 32 Ω), loads of 3 × 3 units of 4 × 2.15 µm, and a bias resistor of five rppd units in series with a 241 µm rsil resistor (3100 ppm/K against the 0.13 µm pair's rising gm·R) brought the nominal untrimmed gain to 0.992, 1.008 and 0.9996 at tt, ss_cold and ff_hot. The same change left "singular matrix" warnings in the plain Newton step on the resistor nodes of the bias, so the ss_cold trim and lever-map runs failed, the four times wider header leaked enough at ff_hot to put the DAC span read through the bypass 0.079% short, and the trimmed gain error at ff_hot came to 0.12%. The change was kept off the main line, and the gain at ss_cold stays open.

Common header, attempt not taken
--------------------------------
With both loads on one header node, the header carries only the constant sum of the tail currents, so its resistance leaves the differential gain. The ``buffer_dc`` runs (schematic) then read a gain of 0.799, 0.788 and 0.839 at tt, ss_cold and ff_hot, so the two headers had added 25%, 33% and 22% to the loads. Scaled to unity at tt, the corners would read 0.986 and 1.050, which moves the 5% that the gain lever cannot reach from ss_cold to ff_hot. The separate headers were kept.

Temperature-flat bias resistor, attempt not taken
-------------------------------------------------
rppd is nearly flat with temperature (131.0 Ω at 0 C, 131.2 Ω at 85 C for one unit), while the untrimmed gain at tt rises from 1.004 to 1.059 between 27 and 85 C because the pair's gm·R does not hold. Five of the bias resistor's 18 units were replaced by an rsil resistor of 1 × 90 µm (3100 ppm/K), about 28% of RB. With the two headers as they are, ``buffer_dc`` read a gain of 1.015, 1.073 and 1.029 at tt, ss_cold and ff_hot and 1.041 at tt and 85 C. The hot current fell by 5%, which raised the tail margin at ss, 1.14 V and 85 C from −4.4 to +11.4 mV, but ss_cold moved further from unity, so the spread grew. With one common header and loads at 1.25 units as well, the gain read 0.974, 0.968 and 1.001 (the flattest of all attempts), but the larger load drop put the output common mode at 0.893 V at tt and 0.878 V at ss_cold, under the 0.90 V row, and a wider header to win the drop back would leak into the bypass level again (RV5). Neither was taken.

Gain lever widened
------------------
The main tails' switched units were 1 × 2 µm over 1020 µm fixed, so p1 + p2 reached about ±3.5% of gain and the ss_cold gain of 1.052 lay beyond it. The units are now 2 × 2 µm over 940 µm fixed, which keeps the mid-code current and the untrimmed h3 at tt, and p1 + p2 reach +7.7% and −9.3% at tt (+8.2% and −9.5% at ss_cold). One gain step is now 0.069% and one offset step 0.11 mV. The nominal trims of ``signoff sim signoff/kenthal.toml trim --samples 0`` set the gain to 0.013%, 0.026% and 0.061% at tt, ss_cold and ff_hot, where ss_cold had pinned p1 and p2 before. The corner spread of the untrimmed gain itself (1.004, 1.052 and 1.033) is unchanged, and the crossed corners move it further (1.16 at ss and 85 C).

Cross tail units widened
------------------------
The cross tails' switched units were 0.15 × 2 µm, so one LSB of p3 + p4 moved h3 by 2.4, 3.9 and −2.4 ppm at tt, ss_cold and ff_hot (``buffer_dc``, schematic). With 0.3 × 2 µm units over 210 µm fixed, at the same mid-code current, the odd lever reads 3.8, 8.4 and −3.2 ppm per LSB and the even lever (p4 − p3) moves h2 by −8.1, −4.2 and −10.3 ppm per LSB, against −5.4 ppm at tt before. One odd step still changes the gain by only 0.15 of one gain step, because the gain step was doubled as well. The sign change between tt and ff_hot and the reach at ss_cold are not solved by this.

Cross pair at the main pair's density, attempt not taken
--------------------------------------------------------
The cross pair was moved to the main pair's length (0.13 µm), current density and bias (its tails on vbmon), so that both pairs would share one overdrive at every corner. Three widths were run with Rx scaled to keep the cross pair's degeneration (``buffer_dc``, schematic, h3 at tt, ss_cold and ff_hot):

======== ======== ========= ========
Width    tt       ss_cold   ff_hot
======== ======== ========= ========
7 µm     −10130   −21030    −3965
14 µm    +2409    −8450     +6047
21 µm    +16310   +5435     +17440
======== ======== ========= ========

Each 7 µm step adds about +12500, +12600 and +10000 ppm, nearly the same at every corner, while the main pair's own share moves from about −22600 ppm at tt to −33600 at ss_cold and −16000 at ff_hot. With ideal tail currents the 14 µm case read +6170, +1080 and +6980 ppm, so the tails' output conductance near the edge of saturation makes about half of the spread and the main pair itself the rest. No width brings the spread below that of the 19 µm pair in weak inversion (+455 to −7080 ppm), and the 14 µm case moves ff_hot from +1274 to +6047 ppm, so the change was not taken. The odd lever's authority is the deeper limit. Changing the cross tails' current at a fixed width moves h3 by 2 to 4 ppm per LSB, against thousands of ppm of corner spread. A lever that switches cross-pair segments (width and current together) would scale the cross pair's cubic term directly.

Cross pair past its cubic peak, attempt not taken
-------------------------------------------------
A degenerated pair's cubic term grows with its current as I/(1 + L)⁴, where L = gm·Rx/2, so it peaks at L = 1/3. The 19 µm cross pair sits near L = 0.47, on the flat top, which is why its odd lever is weak and changes sign between the corners. With 3.4 times the cross current and Rx at 0.63 of its value (L near 1 at every corner), the odd lever read −1.09, −0.45 and −1.32 ppm per LSB at tt, ss_cold and ff_hot and kept one sign at both crossed corners as well, flat over the code range. The cross pair's cubic fell with it, so h3 went to −10950, −14970 and −8430 ppm. A 38 / 0.13 µm cross pair in the same place overshot to +20700, +24400 and +14800 ppm and lost the sign at ss_cold again. Neither brings the corner spread of h3 below the present design's, because the main pair's own cubic moves by about ±35% over the corners, and the extra current cost 0.9 mW and the ff_hot output common mode (0.83 V). Not taken.

Odd polarity reversed, attempt not taken
----------------------------------------
The lever map of the drawn buffer reads the odd lever at constant gain as +1.9 to +6.3 ppm per LSB at tt and +7.2 to +9.4 at ss_cold, against the search's polarity of −1, and the model-based trim at tt ends with p3 and p4 at 255. With the polarity set to +1 the trims (``signoff sim signoff/kenthal.toml trim --samples 0``, drawn buffer) ended with p3 and p4 at 0 at tt and ff_hot and at 255 at ss_cold, so the odd estimate kept one sign over the whole lever at every corner either way. The search's odd estimate is the least-squares cubic of y against x over the 64 DAC levels, while the row is the third harmonic of a full-scale sine, and the two part when the fifth-order term is large. A fifth-order fit of the model's readings at codes 128 gives a3 = +33300 ppm and a5 = −24000 ppm of the fundamental at full scale at tt, +70100 and −77400 ppm at ss_cold, and +8300 and −1400 ppm at ff_hot. At tt the sine's h3 (+816 ppm) is small only because a3 and a5 cancel, and the least-squares cubic (+5800 ppm) does not cross zero anywhere on the odd lever. At ss_cold the fifth harmonic alone is −46.3 dBc, so no code of p3 and p4 can bring that corner to 50 dB. With +1 the ``sfdr`` bench (``signoff sim signoff/kenthal.toml sfdr --samples 0``) read 52.4 dB at tt, where the fifth harmonic sets it, and 57.0 dB at ff_hot, against 57.8 and 71.0 dB with −1. At ss_cold its model read 43.1 dB against 39.0 dB with −1, and the transistors' thru run at the codes 88, 88, 255 and 255 failed its operating point, so no transistor figure exists there. Either polarity leaves ss_cold under 50 dB, and +1 costs 5.4 dB at tt, so the polarity stays −1.

The size of a3 and a5 follows from the topology. At unity gain the load drop of about 0.24 V, which the 0.9 V output common mode leaves at 1.14 V, makes the main pair swing about 62% of its tail current at full scale, and its cubic (about −22600 ppm at tt, −33600 at ss_cold and −16000 at ff_hot) is cancelled by a cross pair near weak inversion, whose cubic and fifth order follow the thermal voltage rather than the main pair's overdrive. A buffer whose main pair carries a smaller share of its current at full scale, for example with a cascoded pair or a higher load drop from a different output common mode, would need far less cancellation. That is a change of architecture and is not made here.

Source-node wiring of the first drawn buffer
--------------------------------------------
The first layout ran the drain tracks of every tail row (the pair's source nodes s1 to s4) in Metal2 over the full row width, between vss tracks, so each source node carried 650 to 930 fF of wiring against the schematic's 10 fF. The buffer's static transfer was unchanged (``buffer_dc`` read the same gain and h3 to nine digits), but the ``thru`` run at tt fell from 57.1 to 47.4 dB (HD3 −47.4 dBc) and the record drifted by 0.018% in gain. The same extraction with the source nodes' wiring scaled to 0.6 and 0.3 of its value read 52.2 and 55.2 dB, and with it removed 56.6 dB, while removing only the coupling of the source nodes to the tail bias nets or to each other changed nothing (47.5 and 48.2 dB). The source follower's gate current through its Cgs then depends on how far the loaded source lags the gate, which makes the buffer a nonlinear load on the hold node while it tracks. The source-node wiring must stay under about 0.3 of the first layout's. In the present layout the two fingers of each tail cell share one drain, two rows of one array face each other across a single drain track of at most 0.39 µm, and the source nodes rise on Metal5. They now carry 170, 175, 132 and 123 fF (s1 to s4). The cost is that p1 and p2 (and p3 and p4) are interleaved row pair by row pair in common-centroid order rather than finger by finger, because two arrays' fingers in one row need two drain tracks side by side. Each bit of both arrays keeps one centroid.

Operating points of the extracted buffer
----------------------------------------
With the drawn buffer, one tt mismatch sample of the lever map failed dynamic and true gmin stepping on its first sweep (a singular matrix on an inner node of an rppd chain), and the ss_cold channel at the trimmed codes 40, 40, 0, 0 failed every stepping method and fell back to a transient operating point. ``.option rshunt=1e12`` (a 1 TΩ shunt on every node) let both converge by dynamic gmin stepping alone, so it is in the [spice] options of every configuration. At 1 TΩ the shunt leaks 0.85 pA from a hold node, which droops it by about 1.3 µV in a 1 ns hold, equally on both sides.

Input capacitance of the drawn buffer
-------------------------------------
The extracted buffer read 134.9, 133.7 and 138.6 fF of input capacitance at tt, ss_cold and ff_hot against the 132 fF row, where the schematic had read 121 to 126 fF. Rerouting the inputs between the two pair rows, with inn on Metal3 and inp stepping over it on Metal4, took about 5.4 fF off, but ff_hot stayed at 133.2 fF, and with every wiring capacitance deleted it still read 127.6 fF, so wiring alone could not close it. The main pair went from 70 to 67 µm, which costs 4 mV of headroom at ff_hot (41.9 mV) and brings the extracted input to 125.1, 123.9 and 128.7 fF.

Extraction behind a stale merged netlist
----------------------------------------
``signoff extract signoff/buffer.toml buffer`` first checks the netlist that the configuration names under ``extracted``, so once the schematic changed, the merged netlist of the old layout stopped the extraction that would have replaced it. Magic's extraction now runs from ``layout/extract.toml``, which names the drawn cells and no extracted netlist, and ``kenthal.reduce`` writes the merged netlist from its output.

Normal-mode operating point with the DAC at code 0
--------------------------------------------------
In normal mode the string is unpowered, so every tap sits at 0.7 V, and at code 0 every tree node hangs on a single PMOS whose overdrive at ss_cold is nearly gone. The ss_cold operating point of the whole channel then failed through every stepping method, with the old or the new buffer. At code 63 each node is held by its transmission gate and the operating point converges by dynamic gmin stepping, with the outputs equal to the old DAC's to 0.1 µV. The thru and sfdr benches park the DAC at code 63 in normal mode, and the logic must do the same.

Singular Newton steps in the unit-resistor chains
-------------------------------------------------
With the loads, Rs, Rx and the bias resistor built as chains of rppd units, the plain Newton step at the start of an operating point or a DC sweep sometimes reports "singular matrix" on the chain's inner nodes, and dynamic gmin stepping then converges. The ngspice sessions of the command benches and the deck check counted that warning as an error, so 6 of 24 trims, 3 of 8 lever-map samples and two bypass runs of the full run failed although their operating points had converged. A singular matrix now fails a run only when no completed gmin or source stepping follows it in the same analysis, and a failed stepping, a transient operating point or any ngspice error still fails it (``tests/test_ngspice.py``, ``tests/test_converged.py``). The warning itself is not yet understood and moves with small changes of the chains.

Calibration logic at full width
-------------------------------
The first engine of ``kenthal_cal`` held its accumulator, its operand selector and its adder at the full 141 bits that the odd dead-zone test needs (b·\|odd\| reaches 2^139 for full-scale codes), and every register was loaded through an enable. After the stock flow's synthesis it had 9,700 cells, and placement and the clock tree took it to 11,600, with 880 hold buffers on the direct register-to-register paths of the x store. The flow's area mapping also turned the carry tree of the adder into a ripple chain of about 15 ns at the slow corner. The engine now takes every operation as two 71-bit words, the registers wider than one word rotate by a word every cycle as the x store does, and each multiplication step takes two multiplier bits. The four saved code sets behind ``done`` were replaced by the place of each of the last three codes against the newest one, which saved about 1,000 cells.

Reset recovery through a buffer chain
-------------------------------------
The synchronised reset first went to all 2,000 registers of the logic. The flow buffered it as a chain of buf_1 cells, whose recovery check was the longest path after global routing. Registers that are always written before they are read (the x store, the engine's registers and the held readings) now take the raw reset, which is not timed, and the synchronised reset reaches only the control registers.

A late digitizer hid a short wait
---------------------------------
The first bench digitizer answered a request after one to four cycles, so a reading could never land on the first cycle of a request, and the planted fault that takes each reading one cycle early passed with no failure. The digitizer now runs freely and marks a random half of its cycles valid, and the same fault gives 6,616 failures on the ss_cold case.

Magnitude taken from the wrong result
-------------------------------------
In the two-word engine the operation that forms −b·\|v\| takes the sign of v from the result of the operation before it, because the sign of a two-word source arrives only with its high word. Before the odd and even tests that operation was the zone scale rather than the estimate, so the odd test read its zone against a wrong sign, and tt sample 8 moved p3 to 96 where the reference moved it to 80 in iteration 3. The program now loads the estimate into P once more before each test.

Switch transient of the sfdr bench at ss_cold
---------------------------------------------
The sfdr bench fits the model's switches from a transient of the channel without its test DAC at the trimmed codes. At ss_cold the trim ends at codes 40, 40, 0 and 0, and there the operating point of that transient failed through dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient operating point with the hold nodes at 0.73 V in track, so the run failed. At reset codes, or with only p3 and p4 at 0, it converged by dynamic gmin stepping, and the thru deck with its DAC converged at the same codes. The transient now sets the hold nodes to the input common mode with a ``.nodeset``, and the operating point converges by dynamic gmin stepping to hold nodes at 0.8496 V.

Recharge after bypass falls slower than the wait
------------------------------------------------
The logic waited 1 µs after every change. The settle bench, which runs the logic's own sequence on the extracted buffer and bias, found that at ss_cold outp − outn takes 1.22 µs to come within 30 µV after ``bypass`` falls, so the first y of every iteration would have been read about 0.5 mV short. In bypass both hold nodes sit at vss, and when ``bypass`` falls the p side recharges to tap 0 (0.7 V) through the DAC tree, whose transmission gates have little overdrive near 0.7 V at the slow corner. The node slews at about 1 mV/ns for its first 400 ns before it settles. ``SETTLE_CYCLES`` is now 147 (1.47 µs), and the row ``settle_wait`` fails if the longest settling grows past it.

A model that had recharged before the fall
------------------------------------------
The model moved its nodes up to each change of ``cal``, ``bypass`` or ``dac`` under the controls that had just been set. After an idle wait in bypass it therefore let the hold nodes recharge over the whole wait before the instant at which ``bypass`` fell, so the recharge from vss never showed in its readings. The model now takes a change only after it has moved every node up to that instant under the controls before it, and the recharge has its own time constant from the settle bench's sequence.

Thru transient over its CPU budget
----------------------------------
The ``thru`` run took 7.3 CPU-minutes at tt and 7.9 at ss_cold, and ``sfdr`` 10.3 at tt (``signoff sim signoff/kenthal.toml thru`` and ``sfdr``, extracted buffer and bias, the other cells from schematics, each run side by side with the new version), against budgets of 8 and 11 minutes. About 80% of a transient is device evaluation, and ngspice evaluates every OSDI device at every Newton iteration whether its terminals move or not. A 20 ns run of the thru deck at tt without the test DAC took 31 s against 58 s with the same iteration count, so the idle DAC trees cost nearly half of the run and the way their bias is held costs nothing. Three attempts failed on the way. The KLU solver cut the run by about 8%, but the ss_cold operating point then failed every stepping method and fell back to a transient one. Twice the truncation-error tolerance (``trtol=14``, with KLU) cut the iterations by 17% and moved the tt SFDR by 0.37 dB. DAC switch cells without the NMOS of the transmission gate cut the run by about 16%, but with MA and MB left at 1.5 and 1 µm the gate charges of a flipping bit no longer cancelled, and the ``test_dac`` bench (schematic) settled in 930 ns at ss_cold against 600 ns. With both devices at 1.5 µm the DAC settled in 526 ns, but a path sweep that raises a bit then leaves the newly selected node without a device driven by the bit itself, and three or four points of every pair of path sweeps at ss_cold and ff_hot needed gmin stepping (the failure of the single-device trees above). The DAC was left as it is. The thru deck now integrates with the trapezoidal rule under a 100 ps step limit instead of gear under 50 ps, which takes 26% fewer Newton iterations. The thru SFDR moved by +0.04, −0.06 and 0.00 dB at tt, ss_cold and ff_hot. The same runs took 5.8 CPU-minutes at tt and at ss_cold and 4.3 at ff_hot, and ``sfdr`` took 8.2, 9.7 and 8.7.

The trimmed SFDR at tt moved further, from 57.77 to 58.21 dB, because the residual third harmonic after trim is small. Reference runs of the same deck with ``reltol=1e-5`` read 58.00 dB with gear and 58.07 dB with the trapezoidal rule, so both settings lie within about 0.3 dB of the converged figure, on either side of it, and the 58 dB stretch row at tt is within that error.

Mixed-signal run of the logic in the channel
--------------------------------------------
The first ``make cosim`` quantized outp − outn with behavioural sources that took the floor of the level per bit. A level that sat on a code boundary within ngspice's tolerance flipped its bits between Newton iterations, and 6 µs of the channel took over 15 CPU-minutes. The bench digitizer is now a successive approximation in the logic's wrapper against one comparator, whose reference does not feed back into the channel. The channel's operating point then failed every stepping method, for two causes. ngspice reads the wrapper's outputs as 0 before the first event, which put every code and the DAC at 0, and with the clock low in normal mode the hold nodes had no DC path. The wrapper now presents each output as its change from the reset state, and the clock pin is held in track, so the operating point is that of reset and converges by dynamic gmin stepping. The run also stopped short of the first update at first, and the repeated instants that an event iteration writes were refused as a time axis that does not increase; the run length now allows 2,000 cycles for the estimates and the reader keeps the last point of each instant.


Gain of slow devices at 85 °C and 1.14 V
----------------------------------------
With slow devices and wcs passives at 85 °C and 1.14 V the untrimmed gain of the path was 1.150, about twice as far from unity as p1 + p2 reach, and the trim ran p1 and p2 to 0 and ended 4.27% high (``signoff sim signoff/kenthal.toml trim --corner ss_cold --at temp=85 --samples 0``, extracted buffer and bias). On the schematic at nominal devices the buffer's gain at codes 128 spread from 0.949 to 1.151 over typical, slow and fast devices at 1.14 and 1.26 V and 0 and 85 °C. Two causes added up. Each thick-oxide header was a fifth of its load, and its resistance rose from 24 Ω (fast devices, 1.26 V, 0 °C) to 47 Ω (slow devices, 1.14 V, 85 °C). The constant-gm bias raised the tail current about 40% from 0 to 85 °C, and the 0.13 µm pair's gm·R rose with it, because the 0.39 µm bias devices do not track it. The locked corners never cross slow devices with the hot end, so no row saw it.

Five designs were tried, each with DC sweeps of the schematic buffer and bias at those crossings and ``buffer_dc`` runs.

1. Headers of 2240 µm, loads retuned, and bias devices at 0.13 µm at the pair's current density. The gain spread fell to ±1.8%, but the ss_cold tail current fell to 0.72 of tt, and the static h3 there grew to −15200 ppm against −6700 ppm before (``buffer_dc``, schematic), which would have failed ``channel`` at ss_cold. Not taken.
2. Headers of 2240 µm, loads of 6 × 5 units, the 0.39 µm bias, and RB of 10 rppd units in series with five rsil segments of 1 × 29 µm, which lower the current when hot. The gain spread was ±1.1%, but the headers' drain capacitance put 836 fF of the disabled buffer on each pin in bypass against 246 fF, and at ss, 85 °C and 1.14 V a one-code x step of the DAC took about 850 ns to 30 µV, beyond the 800 ns window of the trim's sequence transient. Not taken.
3. The same bias with headers of 1120 µm and loads of 8 × 7 units. The gain spread was ±1.6%, and the trim met 0.1% at nominal devices at all twelve crossings. In ``signoff run signoff/kenthal.toml`` the headers' off leakage in bypass (9 nA each at ff_hot) compressed the DAC span that x reads by 0.036 to 0.039% at every ff_hot sample against the 0.02% of ``dac_span``, where 560 µm headers give 0.017%. ss_cold sample 7 started 6.4% high and its trim ran p1, p2, p3 and p4 to 0, which left 0.155% of gain error and 0.98 mV of offset. Not taken.
4. Headers of 560 µm and the buffer scaled to half its devices and currents and twice its resistances, so that the header is a tenth of the load at the same load drop. The gain spread was ±1.8%, but the half-size pair raised the offset sigma from 3.9 to 5.0 mV at tt (16 seeds, schematic), and in ``signoff run`` ss_cold sample 7 (gain +5.6%, offset −10.2 mV) trimmed to 1.99% and 2.7 mV with p2 at 0, tt sample 8 ended 0.82% low with p1 and p2 at 255, and ``channel`` at ss_cold fell from 43.7 to 40.6 dB. Not taken.
5. The buffer as it was, with a bias resistor that follows the headers. RB is 7 rppd units, six rsil segments of 1 × 20 µm and MRB, a 12.7/0.45 µm thick-oxide NMOS whose gate sits at vdd (42%, 41% and 17% of RB at tt). The rsil part lowers the current when hot, and MRB's resistance rises at the low supply and at the slow corner as the headers' does, so the current falls where the headers raise the gain. MDM and MDX are 57.2 and 69 µm, for the tail and cross currents of before. This is the present design. On the schematic at nominal devices the buffer's gain at codes 128 lies between 0.982 and 1.018 at the thirteen crossings, and its mismatch sigma is 1.5% at tt and 2.5% at ss_cold against 1.7% and 2.6% before (16 seeds, DC sweeps of the schematic). The tail margin at ss, 85 °C and 1.14 V rose from −8.5 to 43 mV, which meets ``buffer_headroom_slow_hot``.

A variant of the fifth design with MDX at 62 µm carried 11% more cross current than before, and in ``signoff run`` the search of ff_hot sample 4 ended in a cycle of two states with p3 at 255 and p4 stepping between 172 and 174, so ``search_converges`` read 96 there. With the cross current of before, every search of ``signoff run signoff/kenthal.toml`` on this design settles within 12 iterations, every one of the 24 samples trims its gain under 0.1% (worst 0.076%, ff_hot sample 8) and its offset under 0.8 mV, and ss at 85 °C and 1.14 V starts 1.08% high and trims to 0.022%.

With this bias the trimmed SFDR at tt fell from 58.21 to 57.86 dB (``signoff run signoff/kenthal.toml``, sfdr bench), under the 58 dB stretch goal: p1 and p2 trim to 185 against 170, and p3 and p4 stay at 255. Three variants ran the sfdr bench at tt. MDM at 55.8 µm, for a tt gain near the old one, trimmed p1 and p2 to 154 and read 57.74 dB, and its tail margin at ss, 85 °C and 1.14 V fell to 36.8 mV (``buffer_dc``). MDX at 66 µm, for 4% more cross current, read 57.70 dB. MDX at 72 µm, for 4% less, read 58.45 dB, but ff_hot sample 8 then trimmed to 0.118% of gain error against 0.076% with 69 µm (``signoff sim signoff/kenthal.toml trim --corner ff_hot --samples 8``). MDX stays at 69 µm, and the stretch goal stands unmet in ``signoff/pending``.

The trim ran at the twelve crossings of typical, slow and fast devices with 1.14 and 1.26 V and 0 and 85 °C (the command of ``make crossed_trim``, extracted buffer and bias, nominal devices). The untrimmed gain error lay between 0.10 and 1.87%, and the trimmed one under 0.1% at all twelve, at most 0.095% with fast devices at 85 °C and 1.14 V, where the search ends with the gain estimate inside its dead zone. Three fixes of the benches came with it, and before the change the trim stopped at two of these crossings too. With slow devices at 1.26 V and 0 °C a one-code step has a 120 ns tail and the fall of bypass takes 1.42 µs to 30 µV, within the logic's 1.47 µs wait but beyond the settle windows, so a segment whose state does not settle runs again with windows 1.5 times as long. The first version of that retry kept the deck of the same name loaded, so the stretched run repeated the first windows' events while the measurement read the stretched ones, and the fall at 1.26 V and 0 °C failed as unsettled; each stretch now loads its own deck, and that crossing trims to 0.005%. With slow devices at 1.26 V and 85 °C the first point of a buffer sweep at p1 = p2 = 255 failed dynamic and true gmin stepping under the 50 iterations that ngspice allows a sweep point, where a plain operating point of the same deck converged, so buffer sweeps allow 200. At ss_cold the switch transient of the sfdr bench at codes 87, 87, 0 and 0 needed more than 100 Newton iterations for its operating point and fell back to a transient one, so that deck allows 300.

``make crossed`` on the schematics reads a tail margin of 42.8 mV at ss_hot (−8.6 mV before) and 30.6 mV with slow devices and bcs passives at 1.14 V and 0 °C (ss_bcs, 23.0 mV before), where the low resistors raise the bias current while the slow tails need the most overdrive.

Trimmed SFDR of slow devices at 85 °C and 1.14 V
------------------------------------------------
With slow devices and wcs passives at 85 °C and 1.14 V the trim ends at codes 85, 85, 0 and 0 with 0.022% of gain error, and the sfdr bench reads 46.7 dB, set by the third harmonic (``signoff sim signoff/kenthal.toml sfdr --corner ss_cold --at temp=85``, extracted buffer and bias). On the bias before its rsil and thick-oxide share the same crossing read 60.4 dB, at codes where the gain trim had failed. The locked corners never cross slow devices with the hot end, and the rows that kept this crossing judged the gain alone; the row ``sfdr_trimmed_slow_hot`` now keeps its SFDR.

DC phase sweeps of the buffer and bias (0.3 V cosine, extracted and schematic alike) read an h3 of −51.2 dBc at codes 128 and −47.0 dBc at the trimmed codes, so the static transfer sets the figure. The trim sets the gain and so the pair's current. Unity gain there needs p1 and p2 at 89, 114 and 140 with p3 and p4 at 0, 128 and 255, where the static SFDR reads 47.3, 49.8 and 52.0 dB, and the search's polarity runs p3 and p4 to 0 (row ``odd_lever_sign``). The headers raise the load most at this crossing, so the pair reaches unity at the lowest current of any crossing (2.70 mA for buffer and bias, against 3.67 mA at tt after trim), and the bias reference, which the cross tails mirror, falls to 31.8 µA against 39.6 µA at tt, so the cross pair's linear share is small and the main pair's cubic is least cancelled.

Three designs were tried, each with DC phase sweeps of the schematic buffer and bias at nine crossings, at the p1 = p2 code of unity gain for p3 = p4 at 0, 128 and 255 (static SFDR below), and ``buffer_dc`` runs of the schematic:

1. MDX at 51 µm, for 36% more cross current. The cross pair's gm then takes more of the gain, unity needs more tail current, and ss at 85 °C and 1.14 V read 52.8 to 53.8 dB over the odd lever (ss_cold 44.2 to 49.5 dB). The untrimmed gain at tt fell to 0.938, and MDM at 53.6 µm, which brought it back to 0.992, took the tail margin at ss, 85 °C and 1.14 V to 26.5 mV and the output common mode at ff_hot to 0.898 V. Not taken.
2. MDX at 60 µm alone, for 15% more cross current. The ``buffer_dc`` rows held (tail margin 42.7 mV at ss, 85 °C and 1.14 V, output common mode at least 0.928 V), and the sfdr bench at that crossing trimmed to 109, 109, 0 and 0 and read 50.36 dB (schematic buffer and bias). The nominal untrimmed gain at tt fell to 0.968, outside the 3% of ``gain_before_trim`` at nominal devices. Headers of 480 µm brought it back to 1.006, but they raise the load most where it is already highest, and ss at 85 °C and 1.14 V fell to 46.5 to 49.0 dB. Not taken.
3. The degeneration. Rx of five units in series (1.25 units) read 49.2 to 55.9 dB at ss, 85 °C and 1.14 V, but tt fell from 52.0 to 56.9 dB to 49.6 to 52.7 dB and ff at 1.26 V and 0 °C to 44.2 to 48.2 dB. Rs units 2 µm long in place of 1.75 µm read 50.0 to 52.9 dB there and 43.4 to 45.9 dB at tt, and 1.5 µm long (with MDX at 51 µm) 40.5 to 40.8 dB there. The cross pair's cancellation is set against the main pair at tt, and these move every corner together. Not taken.

With each crossing run at its own MDX, scaled by the bias reference's current there so that the cross current stays at its tt value everywhere, ss at 85 °C and 1.14 V read 51.6 to 53.7 dB, but the unity code at ff_hot fell to 27 to 104, where codes 128 gave a gain of 1.042, and such a current needs a second reference beside the beta multiplier. A 40 µm thick-oxide NMOS held on from vdd under MDX, tried as a cross bias that rises where the headers' resistance does, lowered the untrimmed gain by the same 1.3 to 1.4% at tt, ss_cold, ff_hot and ss at 85 °C and 1.14 V (DC sweeps of the schematic), so it does not single out that crossing. The headers cannot be widened to take their share out of the load, because their leakage in bypass already puts ``dac_span`` at 0.019% against 0.02% at ff_hot. The miss stands in ``signoff/pending``.

Bias: MRB beyond 20 µm of a substrate tie
-----------------------------------------
MRB, the bias's 12.7 µm thick-oxide NMOS, stood in the resistor row with ties only at the row's ends and in the core row below, so the lower part of its active lay up to 22.90 µm from a tie, over LU.b's 20 µm. The kit's KLayout deck passed it, because it judges each active shape as a whole and MRB's upper end lies near the ring. A ptap1 now stands beside MRB (14.17 µm at most in the bias), and ``make latchup`` (``kenthal/latchup.py``) measures every part of every shape in both drawn cells as part of ``make check``.

Buffer sweeps that fell to a transient operating point
------------------------------------------------------
With that tie, Magic lists the bias's devices in another order, and the trims of ss_cold samples 2 and 3 stopped at the first point of a buffer sweep at tail codes 255, 255, 128, 128: dynamic gmin stepping failed, and run alone so did true gmin and source stepping. Run alone on the 24 trim samples of CI at four code sets, 3 of 96 sweeps failed with ngspice's default gmin factor of 10 and none with 3, and nine sweeps that converged either way moved by at most 1 nV. Buffer sweeps now step gmin by a factor of 3 (``kenthal/channel.py``). The new device order also changes which mismatch values each sample draws, so the sampled rows read other values than before.
