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
     - Not built yet: the model is on the pending list
   * - DR8
     - A model with only the static residual and the sampling instant misses the transistors' SFDR by 5.4 dB.
     - high
     - The model adds τ(y) and the pedestal, fitted from transistor runs.
     - Not built yet: row ``model_agreement`` is pending
   * - DR9
     - Offset stopped at step 1 while an even step moved p4 − p3 by 8, leaving 0.81 mV.
     - medium
     - No estimate stops on its own, steps floor at 1 LSB, a zero estimate holds, ``done`` needs four quiet iterations.
     - ``tests/test_search.py``, coupled-lever cases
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
     - Not built yet: the rule is in the logic's pending entry. The ``test_dac`` bench gives the settling time (row ``dac_settling``)
   * - R2-3
     - At the floor step the gain and offset estimates are never exactly zero, so p1 or p2 moves by 2 LSB at every iteration and never stays within 1 LSB.
     - high
     - Each estimate has a dead zone wider than half the effect of its floor step, and a code in its dead zone holds.
     - ``tests/test_search.py``, floor-step cases, and the ``trim`` bench ``iterations``
   * - R2-4
     - Nothing says when calibration hands the channel back, so ``freeze`` might leave ``cal`` and ``bypass`` high.
     - high
     - ``freeze`` and ``override`` drive ``cal`` and ``bypass`` low and hold the selected codes.
     - Not built yet: the rule is in the logic's pending entry
