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
