Design review
=============

The plan was reviewed before design work, and again later by reading the plan against the specification.
Each finding below holds for the plan as it stood, with its fix and the bench or test that now covers it.
Severity is high where a binding row fails and medium where a row is met only by luck or a budget is broken.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_cold and 1.14 V with a 0.35 V load drop, M1's drain sits at 0.64 V with its gate at 1.00 V, out of saturation. A long pair loses Vth, a short one starves the tail.
     - high
     - Load drop at most 0.24 V at ss_cold with wcs resistors. Pair at a medium length chosen by DC sweeps at both extreme corners.
     - ``buffer_dc`` bench, ``margin_mv`` at every corner (row ``buffer_headroom``)
   * - DR2
     - A long pair sized for 12 mS loads the hold node with about 0.5 pF, against the 80 fF that Cs ≥ 5·Cin allows.
     - high
     - Medium pair length, Cs sized from the simulated input capacitance.
     - ``buffer_dc`` bench, ``cin_ff`` (row ``buffer_input_capacitance``)
   * - DR3
     - A bypass gate in series with the 200 fF load varies its Ron 17 times over the swing at ss_cold and adds a spur near −50 dBc.
     - high
     - The buffer drives the pins directly. The bypass gate runs from the DAC to the pins and is off in normal mode, and the buffer is switched off in bypass.
     - ``thru`` and ``sfdr`` benches, ``bypass`` bench (row ``bypass_level``)
   * - DR4
     - With a fixed tail current gm·R falls 19% at ff_hot and the gain 7%, beyond the trim range.
     - high
     - Constant-gm bias on an rppd resistor drawn like the loads, with start-up.
     - ``buffer_dc`` bench ``gain``, the ``trim`` bench's untrimmed gain error at every corner and sample (row ``gain_before_trim``), ``startup`` bench (row ``bias_startup``)
   * - DR5
     - An enable switch in the string current or 50 Ω sources on a 164 kΩ string shrink the span by 0.06 to 2%, which the search cannot see.
     - high
     - String of at least 500 kΩ, PMOS enable at refp, ideal levels taken at the reference pins, span error budget 0.02%.
     - ``trim`` bench ``dac_span_error_pct`` at every corner and sample (row ``dac_span``), ``test_dac`` bench
   * - DR6
     - A 12-bit digitizer hides gain errors from −0.024% to +0.050% in correlated rounding.
     - high
     - The bench digitizer has 14 bits over ±0.5 V.
     - ``tests/test_search.py``, estimator with ±0.05% gain and ±0.1 mV offset
   * - DR7
     - A model linear in tail current leaves −0.15% gain error where the transistors follow √I.
     - high
     - Quadratic tables with cross terms, and rounds on transistors at the converged codes.
     - ``trim`` bench: ``model_gain_error_pct`` beside ``gain_error_pct`` at the converged codes, ``model_error_uv``, ``rounds``; ``tests/test_levermap.py``
   * - DR8
     - A model with only the static residual and the sampling instant misses the transistors' SFDR by 5.4 dB.
     - high
     - The model adds τ(y) and the pedestal, fitted from transistor runs.
     - ``sfdr`` bench, ``model_delta_db`` (row ``model_agreement``); ``tests/test_sampler.py``, ``tests/test_model.py``
   * - DR9
     - Offset stopped at step 1 while an even step moved p4 − p3 by 8, leaving 0.81 mV.
     - medium
     - No estimate stops on its own, steps floor at 1 LSB, a zero estimate holds, ``done`` needs four quiet iterations.
     - ``tests/test_search.py``, coupled-lever cases, and the ``logic`` bench on the ff_hot case, where offset trims again after an even step at its floor (row ``logic_bench``)
   * - DR10
     - A bootstrapped gate reaches 2.26 V to bulk at ff_hot and the plain discharge device sees 1.5 V.
     - medium
     - Stress rule on Vgs, Vgd and Vds under 1.32 V, gate to bulk only while the channel is off, cascoded discharge.
     - ``boot_switch`` bench ``stress_max_v`` at ff_hot (row ``switch_stress``)
   * - DR11
     - A search of 64 whole-channel operating points per iteration passes 240 CPU-minutes in CI.
     - medium
     - One DC sweep per iteration, faults aimed at short benches.
     - CI wall time in the README
   * - DR12
     - ``buffer_dc`` read margins and currents from devices by their schematic names, which the flat, renumbered extracted buffer does not have, so every row of the bench would fail on the drawn buffer.
     - high
     - Inner nets are labelled, margins come from their node voltages with Vdsat from replica devices in the bench, and tail currents from supply-current differences. Nothing reads a buffer device by name.
     - ``buffer_dc`` and ``lever_map`` benches on the extracted buffer (``signoff/buffer.toml`` and ``signoff/kenthal.toml``). Both read the same figures on Magic's flat extraction and on its merged form to nine digits at tt
   * - DR13
     - A 64-point sweep of the whole calibration path cost 2 to 6 minutes, so a trim with a lever map and a confirmation would take 8 to 12 minutes and 24 trims would pass the CI budget.
     - high
     - Path sweeps step the DAC code in Gray order, the DAC holds fewer devices, and the search stops once its state repeats. A path sweep now costs about 15 CPU-s at tt.
     - The CPU table by kind of run that every ``trim`` prints, and the CI total in the README
   * - DR14
     - A tail unit at the wrong width is absorbed by the search and cannot move ``model_agreement``, so a model fault aimed there would not be caught.
     - high
     - A model figure that the trim cannot hide, each array's largest step error, as a project row of a short bench.
     - ``arrays`` bench (row ``array_step_error``) and the planted fault ``tail_unit_width``, which passes LVS and the trim
   * - DR15
     - The logic bench has no corners or samples, so it cannot compare the logic with the Python search on every sample.
     - medium
     - The ``trim`` bench runs both searches on the same readings and prints how many iterations differ.
     - The ``logic`` bench compares the logic with the reference after every iteration on five recorded cases (row ``logic_bench``), and the ``trim`` bench runs ``kenthal_cal`` on the model and prints how many of its iterations ``kenthal/search.py`` ends at other codes on the same readings, at every corner and sample (row ``logic_differences``, at most 0)
   * - DR16
     - When ``bypass`` falls the hold nodes recharge from vss through the string, which takes an estimated 1.2 to 1.4 µs at codes 20 to 24, so a 1 µs wait leaves y up to 4.6 LSB short.
     - high
     - All 64 x are read with ``bypass`` high and then all 64 y, and each wait comes from a bench of the logic's own sequence on the real loads.
     - The ``settle`` bench runs the logic's own sequence on the real loads at the three corners and sets ``SETTLE_CYCLES`` to 147 cycles (1.47 µs), 20% over the 1.22 µs that the recharge takes at ss_cold (row ``settle_wait``). The ``logic`` bench checks the order and the wait before every reading (row ``logic_bench``). The model's settling is fitted from the same sequence (``kenthal/settle.py``, ``kenthal/settling.py``), and the trim shows that the model reads settled levels with the logic's wait (row ``model_reads_settled``) and misreads with one cycle less than the transistors need

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - In bypass at ff_hot the disabled pair links the outputs through Rs while cal_switch holds its gates at the DAC levels. Nanoamps of leakage through the 500 kΩ string move x by about 0.1%, and a search on the buffer alone never sees it.
     - high
     - In bypass cal_switch opens and pulls both hold nodes to vss. The search reads x and y from DC sweeps of the whole channel, DAC, bypass and disabled buffer included.
     - ``cal_switch`` bench (row ``hold_released_in_bypass``), ``bypass`` bench with the disabled buffer on the pins (row ``bypass_level``), ``trim`` bench
   * - R2-2
     - The DAC needs about 240 ns to settle to half a 14-bit LSB after a code step, and the logic has no wait.
     - high
     - The logic waits at least 1 µs after each change of ``dac``, ``cal`` or ``bypass`` before it accepts a reading.
     - ``logic`` bench, the wait before every reading (row ``logic_bench``), and the planted fault ``settle_one_short``. The ``test_dac`` bench gives the settling time (row ``dac_settling``), and the ``settle`` bench the longest settling of the logic's sequence (row ``settle_wait``)
   * - R2-3
     - At the floor step the gain and offset estimates are never exactly zero, so p1 or p2 moves by 2 LSB at every iteration and never stays within 1 LSB.
     - high
     - Each estimate has a dead zone wider than half the effect of its floor step, and a code in its dead zone holds.
     - ``tests/test_search.py``, floor-step cases, and the ``trim`` bench ``iterations``
   * - R2-4
     - Nothing says when calibration hands the channel back, so ``freeze`` might leave ``cal`` and ``bypass`` high.
     - high
     - ``freeze`` and ``override`` drive ``cal`` and ``bypass`` low and hold the selected codes.
     - ``logic`` bench, ``freeze`` and ``override`` alone and together in every phase of an iteration (row ``logic_bench``)

Review of the first cut
-----------------------

The landed first cut was measured against the specification at its three corners and eight mismatch samples. Each case has a table of its own.

RV1: operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In ``thru`` at ss_cold every stepping method failed and ngspice fell back to a transient operating point without an error. The held samples then drifted in gain from 1.053 to 0.978 and in output common mode from 0.873 to 0.908 V over the record, which set the 37.0 dB of ``channel`` there. The ``boot_switch`` bench alone and two ss_cold trim sessions fell back too.
     - high
     - A PMOS keeper from vdd to the boot capacitor's top plate, gated by its bottom plate, gives the switch gate a DC level in track, and the boot_switch bench starts in track. In normal mode the DAC is parked at code 63, where every tree node is held by a transmission gate, because at code 0 with the string unpowered the ss_cold operating point failed. The thru record starts after sixteen periods of lead-in. At ss_cold the thru run now converges by dynamic gmin stepping and reads 44.2 dB before trim, with the gain and common mode steady to 0.006% and 0.01 mV.
     - Every deck bench runs ``kenthal.converged`` after it, and every ngspice session of the command benches, which fails a run on failed stepping or a transient operating point. The ``thru`` post fails a record whose gain or output common mode moves by more than 0.05% or 1 mV from the first to the last 16 samples (``tests/test_converged.py``, ``tests/test_thru.py``)

RV2: gain and offset spread beyond the levers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The loads and Rs were single small rppd resistors with about 1% sigma each. The untrimmed gain reached 5.2% (ss_cold sample 6) against the ±3.2% of p1 + p2, and samples whose codes pinned at a rail lost their offset trim too.
     - high
     - Loads, Rs, Rx and the bias resistor are built from one rppd unit of 4 × 1.75 µm. A breakdown with one mismatch group on at a time put the gain spread in the bias core (1.1 to 1.5% sigma) and the offset in the input pair (3.4 mV sigma). Not closed: the untrimmed gain still reaches 5.8% (ss_cold sample 8). A wider header with an rsil share in the bias resistor flattened the nominal gain to within 0.8% but brought singular Newton steps and a 0.079% span error at ff_hot, so it was not taken. One header common to both loads took the header out of the differential gain but left the same 5% at ff_hot instead of ss_cold (not taken). The main tails now switch 2 × 2 µm units, so p1 + p2 reach about +7.7% and −9.3% of gain, and the nominal trim sets the gain to 0.014% at ss_cold. Three attempts are in ``doc/design_failures.rst``.
     - ``buffer_dc`` lever-reach figures, ``trim`` bench ``gain_error_before_pct`` over eight samples at every corner (row ``gain_before_trim``)
   * - At ss, 85 °C and 1.14 V the gain was 1.150, trimmed 4.27%.
     - high
     - rsil and a thick-oxide NMOS in RB make the current follow temperature and the headers. Untrimmed gain within 1.9% at every crossing.
     - Rows ``gain_error_trimmed_slow_hot`` and ``gain_before_trim_slow_hot``
   * - At ss, 85 °C and 1.14 V the trimmed SFDR is 46.7 dB: the pair reaches unity at its lowest current.
     - high
     - Open; three attempts traded tail margin, untrimmed gain or tt.
     - Row ``sfdr_trimmed_slow_hot``

RV3: odd lever sign over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One LSB of p3 + p4 at constant gain moved h3 by −5 to −6 ppm at tt and by under 1 ppm with the opposite sign at ss_cold, and at ff_hot its range did not reach the untrimmed h3. The search's polarity is a constant, so at ss_cold it drove the code the wrong way.
     - high
     - Not closed. The lever-map bench now measures each lever at five codes with the cross terms, at every corner. Along the search's odd polarity its weakest step at constant gain reads −3.42, −4.13 and +1.84 ppm/LSB at tt, ss_cold and ff_hot, and the untrimmed h3 swings from about −7200 ppm at ss_cold to +1100 ppm at ff_hot, because the main pair's cubic follows its overdrive while the cross pair's correction stays nearly fixed. The search's odd polarity follows ff_hot, where it settles. A cross pair at the main pair's length, density and bias (7, 14 and 21 µm) did not track either, because the main pair's cubic moves by about ±35% over the corners while the cross pair's stays nearly fixed, and the tails' output conductance adds about half of the spread. The cross tails' current moves h3 by only 2 to 4 ppm per LSB, so the odd lever needs switched cross-pair segments, which are not built.
     - ``lever_map`` bench, rows ``odd_lever_sign``, ``even_lever_sign``, ``odd_lever_reach`` and ``even_lever_reach``

RV4: headroom and output common mode at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The constant-gm bias raised the tail current 1.5 times at ff_hot, so the tail margin fell to 37 mV and the output common mode to 0.846 V.
     - medium
     - The load drop is cut to 0.74 of its value with Rs and Rx retuned, and a replica of M1 holds the tail diode's drain at the pair's source voltage. The tail margin is now 49.1 mV and the output common mode 0.909 V at ff_hot. The crossed corners ss_hot and ff_hot_low still miss them, which two rows record.
     - ``buffer_dc`` bench (rows ``buffer_headroom``, ``buffer_output_common_mode``)

RV5: x read through the bypass at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff_hot the disabled buffer leaked onto the pins, so x was 0.11% short of the DAC span (``bypass_level`` 74 µV) and the search trimmed y to that short x.
     - high
     - In bypass four PMOS devices lift the pair's sources to vdd and the load headers are thick-oxide devices, so the pins see about 6 nA at ff_hot. The bypass gates carry an NMOS in parallel, so their resistance stays flat over the DAC range.
     - ``bypass`` bench (row ``bypass_level``), ``trim`` bench (row ``dac_span``)

RV6: oxide stress in boot_switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Mcas reached 1.39 V at tt and 1.44 V at ss_cold, and Mcb 1.337 V at ff_hot, over the 1.32 V row.
     - medium
     - The cascode sits in an isolated p-well with its body on its source and is 96 µm wide, the boot capacitor is 0.73 pF, and the bottom-plate switch is released later. The largest stress is 1.303 V at ff_hot and 1.305 V at the crossed corner ff_wcs.
     - ``boot_switch`` bench (row ``switch_stress``), also at the crossed corners by ``make crossed``

RV7: odd and even toggling together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In tt sample 8 a floor step of odd and even together moved p4 by 2 LSB, and both estimates flipped at every iteration, so ``iterations`` read 96.
     - medium
     - When the odd and even steps are both at 1 LSB, the move of p3 and p4 is limited to 1 LSB each.
     - ``tests/test_search.py``: the floor-step case and the recorded sweeps of tt sample 8 (``tests/cases/search_tt_sample_8.json``, written by ``python3 -m kenthal.record``), which now settle after 13 iterations

RV8: run time
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI took 43 minutes on 8 cores (329 CPU-minutes). A thru transient took about 23 minutes, an sfdr run 30 to 38 and a tt trim 10 to 13, where each 64-point path sweep cost 2 to 6 minutes with gmin stepping where the DAC trees switched, and the search ran all 96 iterations.
     - high
     - Path sweeps step the DAC code in Gray order, the DAC trees hold 393 devices in place of 531, the search stops once its whole state repeats, and the thru run uses a 50 ps step limit, which moved the SFDR by 0.04 dB against 5 ps. A trim now takes about 1 CPU-minute and the whole ``signoff run`` of ``signoff/kenthal.toml`` 105 CPU-minutes (14 minutes on 8 cores). With the drawn buffer, Magic's 1,900 fingers are merged into 261 multiplied devices (``kenthal/reduce.py``, exact), which cut a ``buffer_dc`` run from 3.9 to 0.8 CPU-minutes. A thru run takes 5.0 CPU-minutes with schematics on a quiet machine and 8 to 11 with the drawn buffer on a shared one, against its 8-minute budget, because most of its time is the evaluation of idle DAC and tail-switch devices. Not closed for the thru run.
     - CPU time printed by every ``trim`` run, the CI total printed by ``.ci/run`` and recorded in the README

RV9: schematics written by a script
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``test_dac.sch`` and ``bypass_mux.sch`` were written by a script and did not say so.
     - low
     - Both are drawn in xschem with bus instances: one rppd vector of 63 segments, a ``dac_switch`` cell and one vector instance for each tree level. The script is removed.
     - ``make netlist``, the ``test_dac`` and ``bypass`` benches
