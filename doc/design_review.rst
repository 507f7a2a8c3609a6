==============================
pipsah_tha design review table
==============================

1 Findings of the first review
------------------------------

The design review of the architecture found nine faults in the plan, and the
plan was changed for each. Each finding is listed in the table below with its
failing case, its severity, the fix, and the test or run that covers it. A
finding that no test or run covers yet names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Top-plate switch at ``vcm`` with Vgs 0.72 V at ss sets a track time
       constant of 9 to 18 ns, so SFDR and SNDR fail by tens of dB.
     - high
     - Track-path rule sums source, input switch and top-plate switch Ron at
       ss against Cs + Ctop. Top-plate and readout switches are transmission
       gates.
     - Not yet covered (``build:review:finding-1``).
   * - 2
     - Protection NMOS on the grounded substrate sees 2.83 V drain-bulk from
       the boosted gate at tt.
     - high
     - Every NMOS with a diffusion on a boosted net sits in an isolated p-well
       over deep n-well (``nsw_iso``). The top of Cb is charged through a
       PMOS with its n-well on the top of Cb.
     - Not yet covered (``build:review:finding-2``).
   * - 3
     - The terminal-pair monitor counts wiring capacitors of an extracted
       netlist as devices, or finds no transistor at all.
     - high
     - Devices are recognised by the kit's subcircuit names and terminal
       order. R and C cards of the extraction are skipped. Too few MOS
       devices or an unsaved terminal net fails.
     - Not yet covered (``build:review:finding-3``).
   * - 4
     - Cb keeps its boosted top during the non-overlap gap, so the top-of-Cb
       PMOS sees 2.83 V.
     - high
     - The fall of ph1 discharges the gate and resets the bottom of Cb
       together. Only the recharge of the top of Cb waits for ph2.
     - Not yet covered (``build:review:finding-4``).
   * - 5
     - Every full-supply pair overshoots 1.98 V at ff by a few millivolts.
     - high
     - Clock generator, drivers and Cb recharge run from ``vddi``, a margin
       below ``vdd`` sized from the overshoot at ff.
     - Not yet covered (``build:review:finding-5``).
   * - 6
     - Noise sizing on the top-plate voltage reads kT/150 fF instead of
       kT/(Cs + Ctop) and oversizes the trnoise sources by about 9 dB.
     - high
     - ``.noise`` is taken on the held quantity. A second test holds the
       variance of held samples to 2kT/(Cs + Ctop).
     - Not yet covered (``build:review:finding-6``).
   * - 7
     - The linearity rule measured the linear Ron variation, which cancels
       between the halves, and asked for a switch six to nine times wider.
     - medium
     - The rule is the differential third harmonic from the curvature of the
       summed Ron at ss.
     - Not yet covered (``build:review:finding-7``).
   * - 8
     - A quarter-width input switch still settles, so switch_quarter may not
       fail the sndr row.
     - medium
     - The sizing code predicts the quarter-width SNDR. If the fault cannot
       be caught it stays a listed miss, and the design is not weakened.
     - Not yet covered (``build:review:finding-8``).
   * - 9
     - The CI budget was 81 minutes on two cores against the 60-minute
       limit.
     - medium
     - Budget in core-minutes, short pedestal and droop decks, an fft deck
       from an initialised state, tests beside the sign-off run.
     - The CI time of each landing is recorded in the README. The budget is
       not closed until every bench runs in CI (``build:review:finding-9``).
