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
     - The sizing's track-path rule at every corner, and the fft bench on the
       schematic at every corner (section 9).
   * - 2
     - Protection NMOS on the grounded substrate sees 2.83 V drain-bulk from
       the boosted gate at tt.
     - high
     - Every NMOS with a diffusion on a boosted net sits in an isolated p-well
       over deep n-well (``nsw_iso``). The top of Cb is charged through a
       PMOS with its n-well on the top of Cb.
     - ``nsw_iso`` passes DRC, LVS and extraction, and the ring check finds
       both of its rings. The stress and startup benches read every pair of
       every device of the block at every corner (section 11).
   * - 3
     - The terminal-pair monitor counts wiring capacitors of an extracted
       netlist as devices, or finds no transistor at all.
     - high
     - Devices are recognised by the kit's subcircuit names and terminal
       order. R and C cards of the extraction are skipped. Too few MOS
       devices or an unsaved terminal net fails.
     - The monitor's tests: a wiring capacitor beside an nfet does not
       count, a gate-bulk pair alone past 1.98 V does, a netlist without
       devices and an unsaved net fail, and one pair agrees with a ``.meas``
       of it (section 11).
   * - 4
     - Cb keeps its boosted top during the non-overlap gap, so the top-of-Cb
       PMOS sees 2.83 V.
     - high
     - The fall of ph1 discharges the gate and resets the bottom of Cb
       together. Only the recharge of the top of Cb waits for ph2.
     - The stress bench at every corner (section 11).
   * - 5
     - Every full-supply pair overshoots 1.98 V at ff by a few millivolts.
     - high
     - Clock generator, drivers and Cb recharge run from ``vddi``, a margin
       below ``vdd`` sized from the overshoot at ff.
     - The stress and startup benches at every corner (section 11).
   * - 6
     - Noise sizing on the top-plate voltage reads kT/150 fF instead of
       kT/(Cs + Ctop) and oversizes the trnoise sources by about 9 dB.
     - high
     - ``.noise`` is taken on the held quantity. A second test holds the
       variance of held samples to 2kT/(Cs + Ctop).
     - The noise tests: the static track case's transient variance against
       its ``.noise`` figure, the held samples of the fft deck against
       2kT/(Cs + Ctop), and the hold case's ``.noise`` against its formula
       (section 9).
   * - 7
     - The linearity rule measured the linear Ron variation, which cancels
       between the halves, and asked for a switch six to nine times wider.
     - medium
     - The rule is the differential third harmonic from the curvature of the
       summed Ron at ss.
     - The sizing's third harmonic against the fft deck at ss_hot with its
       noise at zero. The tracking term alone predicted -116.7 dBc against
       -84.7 dBc; the sizing now adds the top plates' junctions in hold and
       predicts -84.5 dBc (section 9).
   * - 8
     - A quarter-width input switch still settles, so switch_quarter may not
       fail the sndr row.
     - medium
     - The sizing code predicts the quarter-width SNDR. If the fault cannot
       be caught it stays a listed miss, and the design is not weakened.
     - The sizing predicts 72.1 dB at ss_hot and the fault's run gives at
       least 71.8 dB against 68 dB, so ``switch_quarter`` is a listed miss
       (``pipsah:faults:switch_quarter``), as is ``boost_quarter``
       (section 9).
   * - 9
     - The CI budget was 81 minutes on two cores against the 60-minute
       limit.
     - medium
     - Budget in core-minutes, short pedestal and droop decks, an fft deck
       from an initialised state, tests beside the sign-off run.
     - The CI time of each landing is recorded in the README. The budget is
       not closed until every bench runs in CI (``build:review:finding-9``),
       and section 12 projects the extracted block past it.

2 Cases of the second review
----------------------------

A second reading of the plan filed four cases against parts that are not
built yet. Each was run as the shortest simulation that shows it, on small
ngspice decks with the kit's models (the second-review study, runs named
deck/corner). All four hold. The rule each part must follow when it is built
is given in the table below, and each case stays in ``signoff/pending`` until
the part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 44

   * - No.
     - Failing case
     - Figure (run)
     - Rule for the part
   * - 1
     - ``vddi`` drops only while clock current flows, so behind 800 ohm and
       10 pF it is back at ``vdd`` before each edge, and the first edge after
       a stop sees no margin at all.
     - 0.52 mV of margin at edge arrival (case1_vddi/ff_cold)
     - ``vddi`` comes from a divider of matched res_high_po units whose ratio
       alone holds it at least 40 mV below ``vdd`` at ff_cold with the clock
       stopped. The bleed counts in idd, and the sizing code takes ``vddi``
       at ss_hot as the divider value less the clock drop through the top
       unit (``build:review2:case-1``).
   * - 2
     - The readout switch puts G^2 x 2kT/170 fF of wide-band noise on the
       held output, which the sndr row, with trnoise sized to the sampled
       noise alone, never sees.
     - 66.2 dB with no band limit, 74.1 dB from sampled noise only
       (case2_hold_noise/ss_hot)
     - The next stage's maximum noise bandwidth is stated in the datasheet,
       the hold-case ``.noise`` integrated over it is added to the sndr
       budget, and the readout switch is sized so that this band stays below
       0.43 of its own pole (``build:review2:case-2``).
   * - 3
     - The monitor takes an NMOS to have a channel down to 0.3 V above its
       source, so the gate-bulk voltage of the input switch while its gate
       falls from the boosted level is never counted.
     - channel ends at a gate of 2.115 V with a 1.3 V input, 135 mV above
       1.98 V (case3_threshold/ff_cold)
     - A device has a channel only while its gate exceeds the lower of source
       and drain (PMOS, the higher) by the kit's threshold at its own
       source-bulk voltage and corner, at 100 nA x W/L and 50 mV. The sizing
       code predicts the input switch's gate-bulk peak before layout
       (``build:review2:case-3``).
   * - 4
     - The first gate on ``clk`` has 1.98 V across gate and source at ff, and
       coupling from a falling phase takes its drain below ``vss``.
     - gate-drain 1.9830 V (case4_first_gate/ff_cold)
     - No gate sits directly on a pin driven to the full supply. ``clk``
       reaches its first gate through a res_high_po divider that holds the
       gate at least 40 mV below the clk high level, and the gate net is
       shielded from switching nets (``build:review2:case-4``).

Cases 1, 3 and 4 are now answered by the block schematic, its sizing and the
vgs bench, and case 2 by the noise sizing and the fft bench, as listed in the
table below. The figures are from the sign-off runs of the landings that
answered them (items ``vgs_pairs/schematic`` and ``sndr/schematic``) and from
``doc/sizing.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Answer in the schematic
     - Test or run
   * - 1
     - ``vddi`` comes from 1 over 12 res_high_po_0p69 units, 152 mV below
       ``vdd`` at ff_cold with the clock stopped, and the track path and Cb
       rules take ``vddi`` as it runs under the clock.
     - The sizing's vddi rule, its test against a DC run of the divider at
       ff_cold, and the vgs bench at every corner.
   * - 2
     - The hold case's ``.noise`` is integrated over the whole band, 10 kHz
       to 100 THz, so no bandwidth of the next stage is assumed, and enters
       the fft bench as a second pair of noise sources on the read outputs.
       The sndr row holds with both terms at every corner.
     - The hold-noise test against G^2 2kT/(Cs Ctop/(Cs + Ctop) + Cbp), and
       the fft bench's sndr at ss_hot with both terms (section 9).
   * - 3
     - The input switch and every NMOS of the boost loop on a boosted net sit
       in a p-well on the bottom of Cb, so gate-bulk is bounded by the
       voltage on Cb. No channel rule is used anywhere.
     - The vgs bench's gate-bulk pair of the input switch, 1.71 V at
       ff_cold with vin at 1.3 V.
   * - 4
     - ``clk`` reaches the clock generator through a 1 over 12 res_high_po
       divider with the margin of ``vddi``, and the first gate sits on
       ``clkd``.
     - The block check (no card but the top unit of the ``vddi`` divider
       touches ``vdd``), and the stress bench at ff_cold (section 11).

3 Layout checks of the project
------------------------------

DRC, LVS and extraction all pass on a cell whose guard ring or dummy ring has
been deleted, on an array whose groups have left the common centroid, and on
an array whose two groups are wired differently. Three checks of the
project's own cover these, and each has a fault in the sign-off
configuration that must make it fail. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Check
     - Requirement
     - Fault that must fail it
   * - centroid (``make centroid``)
     - The centroid of every active group of every placement map lies at
       the array centre, exactly in grid units.
     - ``centroid_moved``: one unit of ``mim_4x4`` trades places with its
       neighbour.
   * - rings (``make rings``)
     - In every built GDS, every NMOS gate lies inside a closed p-tap ring,
       every PMOS gate inside a closed n-tap ring in its own n-well, and
       every MiM array inside a closed ring of dummy units (a unit whose
       capm is shorted to its own metal3 plate). Two dummies facing each
       other join where their gap is narrower than capm.1 + 2 capm.2a
       (2.68 um), the gap no active unit could pass through, and a missing
       corner unit opens the ring. An NMOS over deep n-well lies wholly in
       one deep n-well, inside a closed p-tap ring within that deep n-well
       and inside a closed n-tap ring whose n-well overlaps it, and the
       deep n-well's edge lies under n-well all round. Where the cell's
       netlist puts NMOS bulks on a net other than ``vss``, the layout has
       at least as many NMOS gates over deep n-well. No ring's tap overlaps
       the diffusion or poly of what it encloses. Every res_high_po body
       lies inside a closed n-tap ring in the n-well that holds it.
     - ``ring_deleted_ptap`` (the p-tap of ``nsw``),
       ``ring_deleted_nwell`` (the n-tap of ``psw``),
       ``ring_deleted_iso_ptap`` and ``ring_deleted_iso_ntap`` (the two
       rings of ``nsw_iso``) and ``ring_deleted_dummy`` (the dummy capm of
       ``mim_8x8``), each deleted from a copy of the built GDS.
   * - matching (``make matching``, run by ``make check`` after the
       sign-off run)
     - In the netlist that the sign-off run extracts from every MiM array,
       the top plates of groups A and B see the same capacitance to
       ``vss`` and the substrate, within 2% of the smaller figure, and so
       do the bottom plates and the two cross terms (A top to B bottom, B
       top to A bottom). In the extracted ``npair``, the drain junction
       areas of ``da`` and ``db`` agree within 2%, and every capacitance of
       one half to a net agrees with its twin in the other half (``da`` and
       ``db``, ``ga`` and ``gb`` exchanged) within 5% of the smaller or
       0.05 fF, whichever is larger.
     - ``straps_alternate``: every gap holds one strap and the groups take
       turns down the array, so group A has one strap more and both edge
       gaps. ``pair_drains_outer``: the pair's earlier map ``DABBAABBAD``,
       whose outer strips are drains of group A. Each copy is built and
       extracted again by the sign-off run.

The ring check reads the geometry and, from the cell's netlist beside the
GDS, the bulk net of every NMOS finger. A missing or unreadable netlist fails
the layout. It does not see which net a ring is on or whether its taps are
contacted, or a source or drain diffusion that crosses a deep n-well's edge
while its gate does not. The NMOS bulks off ``vss`` are matched to the gates
over deep n-well by count, not by place. The deep n-well's edge is checked
only where the deep n-well holds an NMOS gate, and the overlap rule reads a
ring's tap, not its implant. Its netlist reader knows the kit's nfet, pfet,
res_high_po and MiM devices only, so it will refuse a block netlist with
subcircuit instances until it reads hierarchy. A res_high_po drawn without
the POLYRES marker is not found as a resistor body.

A random draw of 40 damaged rings on copies of the built cells (a score, not
a gate) left four damaged cells that the earlier check judged wrongly. Each
is now a case in the tests, and the check gives the sound verdict on all four,
as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cell
     - Damage
     - Verdict now
   * - ``nsw_iso``
     - the deep n-well's left edge pulled in by 1.10 um
     - fails: 5.545 um of the deep n-well's edge bare of n-well
   * - ``nsw_iso``
     - the deep n-well deleted
     - fails: the netlist puts six NMOS bulks on ``bulk`` and the layout
       has no gate over deep n-well
   * - ``nwell_ring``
     - the n-tap ring moved 0.495 um inward on every side
     - fails: the ring's tap overlaps the diffusion and poly it encloses
   * - ``mim_8x8``
     - every dummy unit moved 0.635 um towards the array (0.845 um from the
       actives, DRC-clean)
     - passes: the dummies still join into one ring around the 64 active
       units

The matching check counts the substrate with ``vss`` where the extraction ties
it to node 0 through at most 1 Ohm, and fails on a capacitance to any other
net that is not a port. On the pair it sums the drain junction area as the
extracted cards carry it, which is the area a simulation of the extraction
sees, and it stops on a card without AD or AS on a drain. A capacitance that
is its own twin (``da`` to ``db``, ``ga`` to ``gb``) is printed and not
compared, and a capacitance present in one half only is compared with zero,
except that a drain with no capacitance to ``vss`` at all stops the check. On
the MiM arrays it reads capacitance only. Wire resistance of the straps is
not extracted for the MiM arrays (``parasitics = "c"``), and the coupling
between the two top plates (15.2 fF on ``mim_8x8``) is not compared, because
it appears once and loads both halves alike.

4 Primitives for the review's fixes
-----------------------------------

The primitive library is complete with this landing. Each cell is drawn from
its map, passes DRC, LVS and extraction in ``signoff run
signoff/pipsah.toml``, and lies inside the rings that the ring check asks
for. The cells that the review's fixes rely on are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Cell
     - Contents
     - Used for
   * - ``nsw_iso``
     - nfet_01v8, 4 x 2.5 um, L 0.15 um (``DAAAAD``), in an isolated p-well
       on its own port ``bulk``, with the deep n-well on ``well``
     - the input switch and every boost-loop NMOS with a diffusion on a
       boosted net (finding 2), and the protection NMOS with its p-well on
       ``dp`` or ``dn``
   * - ``rstring``
     - res_high_po, 0.69 x 10 um units, six in series (``DAAAAAAD``) with a
       dummy unit at each end, over the n-well of its n-tap ring on ``well``
     - the ``vddi`` and ``clk`` dividers (second review, cases 1 and 4)
   * - ``nmirror``, ``pmirror``
     - nfet_01v8 one to one (``DABBAD``) and pfet_01v8 one to two
       (``DABBBBAD``), 2 x 1 um fingers, reference A diode-connected,
       sources on the rail
     - bias currents
   * - ``npair``
     - nfet_01v8, 2 x 0.5 um fingers, A and B four each (``DAABBBBAAD``) on
       a shared source ``s``, which holds the outer strips and both end
       dummies
     - a matched input pair

An end dummy shares its diffusion with the strip beside it, and its other
side is tied to the same net, so the net of the outer strips carries the
diffusion of both dummies. In the switches that net is ``a``, in the mirrors
the reference ``ref``, and in the pair the source ``s``. The mirrors'
reference and output therefore differ in junction capacitance, which does
not matter, because the reference is the diode-connected input and only the
current ratio is matched. A switch is placed in the block with ``a`` on its
driven side, as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Switch
     - Cell
     - Placement of ``a``
   * - input switch
     - ``nsw_iso``
     - on the input (``vinp``, ``vinn``), so that the dummies' diffusion
       loads the source and not the bottom plate of Cs
   * - top-plate switch
     - ``tgate``
     - on ``vcm``, so that the top plate, whose capacitance sets G and the
       hold noise, carries no dummy diffusion
   * - readout switch
     - ``tgate``
     - neither side, because both sides are bottom plates: each row is
       drawn with an odd number of active fingers (``DAAAD``), which puts
       one end dummy on each net and gives both nets an end strip and two
       inner strips
   * - boost-loop NMOS and PMOS
     - ``nsw_iso``, ``psw``
     - on the node held by a rail or by the lower impedance (the rail side
       of a reset or discharge device)

The string measures 31.9 kOhm end to end in an ngspice operating point at tt
(the netlist as written, the run of
``test_string_resistance_against_hand_figure``), against 27.6 kOhm from the
kit's sheet resistance alone. The difference is the model's head term and its
body figure for the 0.69 um width. Magic extracts the isolated p-well's junction to the deep n-well only
as a fixed capacitance (6.1 fF on ``nsw_iso``, from the sign-off run of this
landing), so a forward-biased well diode is not in the extracted netlist. The
vgs and stress benches must read the p-well's bias from node voltages.

5 MiM array wiring
------------------

The two groups of a MiM array become the two hold capacitors of the
differential pair, so their wiring is matched as well as their centroids.
Each gap between unit rows holds a metal4 strap for the top plates and a
metal2 strap for the bottom plates of one group. The groups alternate from
the top gap down to the middle, and the lower half repeats the upper half
mirrored with the groups swapped. Both groups therefore have as many straps,
and each has one edge gap beside the dummy ring. With an odd number of gaps
(every array with an even number of active rows) the middle gap holds a
narrower strap of each group, the upper one reached from the row above and
the lower one from the row below. The group spines lie on either side of
the array with a ``vss`` spine beyond each, and the dummy tracks run from one
``vss`` spine to the other, so they cross both group spines alike.

The plates of ``mim_8x8`` see the capacitances in the table below, summed
from the coupling cards that Magic extracts in the sign-off run of this
landing (``make check``). The earlier wiring, with the groups alternating in
every gap and the ``vss`` spine on group A's side only, is given for
comparison from the sign-off run of the previous landing.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Net
     - A (fF)
     - B (fF)
     - A, earlier (fF)
     - B, earlier (fF)
   * - top plate to ``vss``
     - 16.1
     - 16.1
     - 21.7
     - 9.8
   * - top plate to substrate
     - 5.0
     - 4.9
     - 5.6
     - 4.3
   * - bottom plate to ``vss``
     - 51.9
     - 51.9
     - 57.1
     - 43.6
   * - bottom plate to substrate
     - 27.0
     - 27.0
     - 28.9
     - 25.4
   * - top plate to the other group's bottom plate
     - 12.3
     - 12.3
     - 12.3
     - 12.4

The matching check gives spreads of 0.7%, 0.01% and 0.3% (top, bottom,
cross) on ``mim_2x2`` and at most 0.3% on ``mim_4x4`` and ``mim_8x8``. The
check's sum for the top plate of group A of ``mim_8x8`` (21.06 fF) equals the
current that ngspice finds flowing to ``vss`` and the substrate under an AC
drive of the extracted netlist (``test_a_top_against_ngspice``). The extra
``vss`` spine widens every array by 1.5 um, and ``mim_8x8`` grows from
3361 to 3441 um2.

6 Pair wiring
-------------

The interdigitated pair is the input of a differential stage, so its two
halves must see the same drain junction and the same wiring, which a common
centroid alone does not give. The map ``DAABBBBAAD`` has an even number of
fingers between pairs of like fingers, so the generator can make the outer
strips the shared source ``s``, and the end dummies share their diffusion
with ``s``. The generator tries the source outermost first and falls back to
drains only where the map allows nothing else. Each drain then has two inner
strips. Group A is gated from a poly bar above the diffusion and group B from
one below it. Both bars run over every active finger and lie at the same
distance from the diffusion, and the metal2 buses are ``db``, ``s`` and ``da``
from the bottom up, so B's wiring is A's mirrored about the diffusion's
centre line. The bar below ends one pitch from the poly contact of each end
dummy, and the generator checks that gap against poly.2, li.3 and npc.2.

The halves of ``npair`` see the figures in the table below, from the netlist
that Magic extracts in the sign-off run of this landing (``make check``). The
earlier map ``DABBAABBAD``, with the outer strips on ``da``, is given for
comparison from the sign-off run of the previous landing.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - A
     - B
     - A, earlier
     - B, earlier
   * - drain junction area (AD and AS on the drain, um2)
     - 1.12
     - 1.12
     - 4.79
     - 1.12
   * - drain to ``vss`` (fF)
     - 0.34
     - 0.34
     - 1.02
     - 0.34
   * - drain to ``s`` (fF)
     - 1.70
     - 1.70
     - 1.72
     - 1.07
   * - drain to own gate (fF)
     - 0.52
     - 0.52
     - 0.39
     - 0.40
   * - gate to ``vss`` (fF)
     - 1.73
     - 1.69
     - 1.84
     - 1.32
   * - gate to ``s`` (fF)
     - 0.47
     - 0.47
     - 0.48
     - 0.50
   * - own drain to the other gate (fF)
     - 0.11
     - 0.11
     - 0.09
     - 0.23

The earlier drain area of ``da`` is the sum over the extracted cards. The
diffusion drawn on ``da`` was 2.82 um2, and the rest is the dummy count of
section 7. The largest difference left is the gate to ``vss``, 0.040 fF or
2.4% of the smaller figure. The drain-to-drain (0.18 fF) and gate-to-gate
(0.68 fF) capacitances are their own twins and are not compared. The
extracted ``npair`` has no substrate node apart from ``vss``. The check's
figure for ``da`` to ``vss`` equals the current that ngspice finds flowing to
``vss`` under an AC drive of a copy of the extracted netlist without its MOS
cards, and so does the figure for ``db``
(``test_pair_drain_against_ngspice``).

7 Junction areas
----------------

The netlister writes AD, AS, PD and PS on every MOS card from the strips that
the generator draws. An end strip goes whole to its finger, and a strip
between two fingers is split in half between them, so each strip is counted
once. The perimeter counts all four sides of a strip, gate edges included,
as the kit's models take it (permod = 1). Without these the kit's cards
default to zero and a schematic run carries no junction capacitance (design
review finding 23).

The sums over each net and device type of ``nsw``, ``tgate`` and ``npair``
equal the node areas and perimeters that Magic extracts in the sign-off run
of this landing, and the test holds them within 10%. Every primitive passes
LVS in the sign-off run with the new properties on its cards. The project
does not rely on LVS to judge their values, and the comparison with the
extraction is the check it keeps on them.

Magic writes the whole area and perimeter of a node on one terminal of a
device whose two diffusions sit on that node, on top of the shares it writes
on every other terminal. Every end dummy is such a device, so in the
extracted netlist the net that holds the dummies carries its diffusion
nearly twice, which the table below gives from the sign-off run of this
landing. A simulation of an extracted cell therefore overstates the junction
capacitance of that net, ``a`` of a switch, ``ref`` of a mirror and ``s`` of
the pair. The junction test takes the node total where Magic writes it, and
the pair's matching check counts the cards as they are, because that is what
a simulation of the extraction sees.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell and net
     - Type
     - Drawn (um2, um)
     - Sum of the cards (um2, um)
   * - ``nsw`` ``a``
     - nfet
     - 3.525, 27.82
     - 5.99, 47.29
   * - ``tgate`` ``a``
     - nfet
     - 2.115, 17.82
     - 3.59, 30.29
   * - ``tgate`` ``a``
     - pfet
     - 4.23, 32.82
     - 7.19, 55.79
   * - ``npair`` ``s``
     - nfet
     - 3.94, 31.94
     - 7.03, 57.03

8 Findings of the floorplan review and the whole-block study
-------------------------------------------------------------

The review of the revised topology, its floorplan and a scratch study of the
whole block added findings 10 to 28. Each is listed in the table below with
the test or run that covers it in this project. A finding whose cover is not
built yet names its row in ``signoff/pending``. The vgs figures are those of
the item ``vgs_pairs/schematic`` of this landing's sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Answer
     - Covered by
   * - 10
     - ``vddi`` from a divider whose ratio alone gives 152 mV of margin at
       ff_cold with the clock stopped.
     - The sizing's vddi rule and its DC-run test, and the stress and
       startup benches (section 11).
   * - 11
     - Co of 24 units a side is sized with Cs by both noise terms, 72.4 dB at
       125 C.
     - The sizing's noise rule, the noise tests and the fft bench's sndr with
       both terms (section 9).
   * - 12
     - No channel rule; the input switch's p-well rides on the bottom of Cb.
     - The vgs bench's gate-bulk pair, and the monitor, which counts every
       pair with no channel rule (section 11).
   * - 13
     - ``clk`` reaches the generator through a res_high_po divider, every
       resistor body on ``vddi``.
     - The block check and the stress bench (section 11).
   * - 14
     - The protection NMOS is 12 um against a 1 um discharge NMOS.
     - The vgs bench's protection pair, worst 1.881 V at ss_hot (n half, the
       first hold with vin at 1.3 V). The monitor on the extraction is not
       built (``build:review:finding-14``).
   * - 15
     - The gate falls through the protection NMOS on ph1b, and the bottom of
       Cb is reset on a delayed copy of ph1b, so it follows the gate.
     - The vgs bench's gate-bulk and top-of-Cb PMOS pairs, worst 1.86 V
       (top-of-Cb PMOS at ff_cold, first track). The monitor on the
       extraction is not built (``build:review:finding-15``).
   * - 16
     - The ``vddi`` margin is 150 mV, and the bottom of Cb stays reset until
       ph1 has risen through the delay of the reset copy.
     - The sizing's vddi rule, the vgs bench, and the stress and startup
       benches (section 11).
   * - 17
     - Each Ron of the track path is taken at every corner; tt binds, with
       30.1 time constants against 27 in the 49.5 ns that both switches
       are closed.
     - The sizing's track-path rule at every corner (``doc/sizing.rst``).
   * - 18
     - The keeper's gate is the switch gate, and MKU, a PMOS from ``vddi``
       on ph1, holds the keeper node at ``vddi`` through each hold, so the
       top-of-Cb PMOS turns off once the top of Cb is within a threshold of
       ``vddi``.
     - The vgs bench's gate-bulk pair, the stress bench, the sizing's idd,
       taken from a design run of the block, and the rows ``discharged``
       and ``discharged_cold`` (section 15).
   * - 19
     - The discharge NMOS is 1 um; a 0.6 um device left tracks with 0.77 V of
       Vgs at tt in a design run of this landing and was not taken.
     - The vgs bench's least Vgs against the sizing's prediction (test of the
       sizing), and the pedestal bench over 40 mismatch samples at tt, worst
       0.172 mV (section 10).
   * - 20
     - Every pfet n-well and every resistor body of the schematic is on
       ``vddi`` or on the top of Cb; only the top unit of the ``vddi``
       divider touches ``vdd``.
     - The block check and its test with a gate's well moved to ``vdd``, and
       the stress and startup benches at every corner (section 11).
   * - 21
     - The sizing counts 248 MOS fingers and 302 MiM units and predicts the
       fft deck at about 136 s a corner (238 fingers, 366 units and 149 s
       before each bootstrap cell got a Cb reset chain of its own and Cb
       dropped its dummy ring).
     - ``doc/sizing.rst`` section 10, and the fft deck's own time on the
       schematic, measured in section 9.
   * - 22
     - Every probed net is a net of the schematic's top level, and the vgs
       deck starts from its operating point with ``.ic`` on the top plates,
       without ``uic``.
     - The block check of every bench template against the rendered
       schematic. The extracted netlist is not built
       (``build:review:finding-22``).
   * - 23
     - Every card carries AD, AS, PD and PS, and the sizing writes the well,
       plate and wire loads of the boosted nets into a design-run include.
     - The vgs bench with that include at every corner (worst pair 1.838 V
       at ff_cold). The extracted block is not built
       (``build:review:finding-23``).
   * - 24
     - Cs 60, Co 24 and Cb 24 units a side; the floorplan's box is
       17,897 um2.
     - The sizing's area rule. The block layout is not built
       (``build:review:finding-24``).
   * - 25
     - The delay chains are minimum-length inverters, each node loaded by a
       MOS capacitor, with buffers at the outputs.
     - The schematic template and the stress bench (section 11).
   * - 26
     - Cb is sized with the estimated layout loads in its load.
     - The sizing's Cb rule (0.907 of ``vddi`` at ss_hot) and the vgs bench
       with the loads (1.185 V at ss_hot, 0.85 of the running ``vddi`` in
       the design run). The extracted block is not built
       (``build:review:finding-26``).
   * - 27
     - Each top-plate gate is a 220 um NMOS and a 77 um low-threshold PMOS
       at L 0.35 um, sized at the running ``vddi`` of a design run of the
       block; the readout gate's PMOS is of low threshold as well.
     - The sizing's track-path rule at every corner and at -40 C, 1.62 V,
       the fft bench's sfdr at every corner (section 9) and the fft64 rows
       (section 15).
   * - 28
     - The n-wells of the top-plate and readout gates stay on
       ``vddi``; a second, unloaded divider for them took the droop to a few
       microvolts but let the gates' edges swing it from 1.10 to 2.62 V at
       ff_cold (section 10).
     - The droop bench at every corner: 0.017, 0.021 and 0.014 mV at tt,
       ss_hot and ff_cold on the schematic (``signoff sim`` of the gates'
       repair, section 15), inside the stretch row; the extracted block is
       not built (``build:review:finding-28``).

9 FFT bench and noise sizing
----------------------------

The fft bench reads 128 held samples of a 1.015625 MHz full-scale sine, 13
cycles, at 45 ns into each hold phase, after 8 cycles from the operating
point with ``.ic`` on the top plates. ``clk`` falls 0.45 ns before each
multiple of the period, so that the top plates open on the 100 ns grid of the
``trnoise`` sources; the opening lands between -0.09 ns (ff_cold) and
+0.18 ns (ss_hot) of the grid. The sampled noise is a unit ``trnoise``
source in series with each input, scaled by the held quantity's ``.noise``
figure over the charge-sharing gain G at the corner's temperature. The hold
noise is a second pair of unit sources, delayed by 45 ns through matched
lossless lines onto the read instants and added to the read outputs through
B-sources. The deck runs with ``method=gear`` and ``reltol=1e-4`` at a 200 ps
step, chosen by the time-step study (``studies/fft_step/report.rst``).

The sign-off run of the monitor's landing (section 11) gave the figures in
the table below on the schematic (items ``sfdr/schematic``,
``sndr/schematic`` and ``idd/schematic``; seconds are the wall time of each
one-thread run, beside the other runs of the sign-off on four cores). The
fft bench's own landing gave sfdr 85.3, 84.0 and 82.8 dB and sndr 72.9, 73.0
and 73.9 dB. ``trnoise`` does not repeat from run to run, and sndr at ss_hot
moved by 1.9 dB between the two runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - sfdr (dB)
     - sndr (dB)
     - thd (dB)
     - idd (uA)
     - clk (uA)
     - Seconds
   * - tt
     - 81.38
     - 71.83
     - -77.20
     - 139.5
     - 13.2
     - 59
   * - ss_hot
     - 84.31
     - 71.12
     - -81.96
     - 116.2
     - 10.1
     - 54
   * - ff_cold
     - 82.63
     - 73.16
     - -81.24
     - 152.6
     - 17.2
     - 60

The two noise terms of each corner are given in the table below, from
``build/noise.json`` of ``make`` and the noise tests of this landing. The
sampled term is the differential variance 2 x (held quantity's ``.noise``);
the hold term is the differential output's ``.noise`` in hold over 10 kHz to
100 THz.

.. list-table::
   :header-rows: 1

   * - Corner
     - G
     - Sampled, .noise (uV rms)
     - 2kT/(Cs + Ctop) (uV rms)
     - Hold, .noise (uV rms)
     - Hold, formula (uV rms)
   * - tt
     - 0.651
     - 47.2
     - 51.1
     - 71.4
     - 67.0
   * - ss_hot
     - 0.652
     - 52.0
     - 54.7
     - 78.2
     - 72.8
   * - ff_cold
     - 0.644
     - 43.1
     - 48.6
     - 67.4
     - 63.1

At ss_hot the two terms add to 93.9 uV rms against a held signal of 0.369 V
rms, 71.9 dB. The held samples of a DC run of the fft deck at ss_hot carry
51.9 uV of sampled noise and 93.9 uV with both terms (the noise test's
least-squares response of the samples to each unit source, so that the
figure does not ride on the spread of 128 draws).

The third harmonic sets sfdr. With the noise at zero the fft deck at ss_hot
gives -84.7 dBc, against -116.7 dBc that the sizing predicted from the
tracking path alone. The top plates carry the signal in hold and keep their
charge, so the curvature of the top-plate gates' junction capacitance over
the ±0.26 V swing leaves a cubic error; the sizing now adds that term
(-84.7 dBc) and predicts -84.5 dBc in all.

The two boost faults were run by the faults check of the CI run of the
monitor's landing on eight cores, each on a copy of the project with the fft deck at every corner, and
neither fails its row on the schematic, as the table below gives. The check
itself cannot judge them before the block layout exists, since the rows fail
without the faults for want of a layout. Both stay as listed misses, and the
design is not weakened for them.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - tt
     - ss_hot
     - ff_cold
     - Sizing at ss_hot
   * - boost_quarter
     - sfdr >= 72 dB
     - 84.4 dB
     - 83.7 dB
     - 84.1 dB
     - 78.8 dB
   * - switch_quarter
     - sndr >= 68 dB
     - 71.8 dB
     - 72.3 dB
     - 73.8 dB
     - 72.1 dB

In the sizing's prediction a quarter of Cb lowers the switch's Vgs at ss_hot
from 1.27 V to 0.97 V, but the tracking term stays below the hold term, and
the runs move sfdr by less than 4 dB. A quarter-width switch still
settles to -123 dBc in the track time by the sizing, so sndr stays at its
noise.

The fft deck ran 66 to 72 s a corner on one thread on the schematic (89 MOS
cards with 238 fingers, 366 MiM units and 26 resistor units), against 149 s
that the sizing predicts for an extraction-sized netlist. The deck's
``method=gear`` and ``reltol=1e-4`` cost 1.8 times its time at the default
tolerance (66 s against 36 s at ss_hot and 200 ps), so the extracted block's
fft deck is taken at 4.2 minutes a corner, 1.8 times the timing probe's
139 s. With that figure the CI budget of the extracted block on two cores
comes to about 55 to 60 minutes: build 2, tests beside the sign-off run,
sign-off of the primitives and the block layout 6, spec rows 22 (fft
3 x 4.2, pedestal 43 x 0.4, vgs, feedthrough, droop, stress and startup) and
faults 26 (``boost_quarter`` and ``switch_quarter`` each re-run the hand
sizing and the fft deck at three corners, 18 core-minutes each; three
re-extractions; ``keeper_wrong_rail`` on the stress bench). The two boost
faults and the pedestal Monte Carlo hold it. Building their copies from a
patched schematic without the hand sizing would save 10 core-minutes, and
the 500 ps step that the study also passed would save a sixth of every fft
run. The fft bench's landing ran its CI, on the schematic, in 9.2 minutes
on eight cores and 23.4 on two (``.ci/run`` on a clean clone).

10 Hold-mode benches
--------------------

Three benches measure the block in hold. The feedthrough bench takes one
sample at zero input, holds, and runs a 1 MHz full-scale sine for 3 us from
200 ns; the reader fits the differential output and input over the three
cycles with the sine fit, each with its level and a straight trend, and
gives the ratio of the fitted amplitudes. The pedestal bench runs six cycles
at zero differential input and gives the magnitude of the mean differential
output at 45 ns into the hold phases after the first. The droop bench holds
a full-scale DC input and stretches the last hold phase to 50 ns past the
read instant; the reader gives the magnitude of the change over those 50 ns.
The three decks run with ``method=gear`` and ``reltol=1e-5`` at a 1 ns step.

The sign-off run of this landing gave the figures in the table below on the
schematic (items ``feedthrough/schematic``, ``pedestal/schematic`` and the
stretch row droop; the run of the monitor's landing, section 11).

.. list-table::
   :header-rows: 1

   * - Corner
     - Feedthrough (dB)
     - Pedestal (mV)
     - Droop (mV)
   * - tt
     - -159.7
     - 0.172 worst of 40 samples, 0.076 rms
     - 0.198
   * - ss_hot
     - -157.7
     - not run, the row's 40 samples are at tt
     - 0.285
   * - ff_cold
     - -188.0
     - not run, the row's 40 samples are at tt
     - 0.116

The schematic's feedthrough lies below the transient's resolution: an
``.ac`` run of the static hold case gives -220.6 dB at tt, since the off
switches are the only path and nothing couples the inputs to the plates but
their overlaps. The extraction's wiring will set the figure. The reader is
held to the ``.ac`` run at one point with 0.2 fF added from each input to
the far output: -84.02 dB from the fit and -84.02 dB from ``.ac``.

The sizing now estimates the pedestal from the opening of the top-plate
gates on two halves of the hold network, their gates ramped with the edges
of ph1e and ph1eb that its design run of the block measures, Cs and Co as
MiM devices of their arrays' area. Each plate's held quantity moves by
-14.79 mV in that run, against -15.94 mV in the pedestal deck at tt (the
common mode of the plates less G times the bottom plates, which the input
switch and the readout move as well). Over 12 mismatch draws of that run the
differential spread is 101 uV, against 76 uV rms over the sign-off run's 40
samples (the hold tests of this landing); a first version of the run, with
ideal capacitors for the plates and no bottom plate, gave 37 uV.

The droop is the recovery of ``vddi`` after each clock edge, coupled onto
the two held outputs through the n-wells of the top-plate and readout gates
(finding 28). A second divider of the ``vddi`` ratio for those wells alone,
in 20 um units so that its bleed kept idd at 172 uA at ff_cold, took the
droop to 3.0, 6.1 and 2.2 uV, but with no decoupling the gates' edges swung
that rail from 1.10 to 2.62 V at ff_cold in the stress bench, 2.62 V across
its bottom unit's body and 2.46 V gate-bulk on the readout PMOS. Holding
it would take, by a hand estimate, a decoupling capacitor of the size of
that of ``vddi`` (3,200 um2 of MOS gate), which the floorplan has no room
for, so the wells went back on ``vddi`` and the droop stays above its
stretch row at tt and ss_hot.

11 Terminal-pair monitor, stress and start-up benches
-----------------------------------------------------

The monitor runs as the command of the stress and start-up benches on the
netlist that the sign-off run hands it. It flattens the block, keeps the
kit's devices by subcircuit name and terminal order and skips R and C cards,
saves every terminal net from a control block, runs ngspice once on one
thread, reads the raw file with spicelib and takes the largest absolute
voltage over every pair of every device at every time point. It fails on
fewer MOS devices than the schematic's 89 cards, on a terminal net without a
vector and on a run that does not finish. The stress bench runs a
full-scale sine at 63/128 of the sample rate (4.92 MHz) for 20 clock
cycles; the start-up bench starts both Cb and every boosted net at 0 V with
a full-scale DC input. Both run at a 20 ps step with ``method=gear``.

The sign-off run of this landing gave the figures in the table below on the
schematic (items ``vmax/schematic`` and ``vmax_startup/schematic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stress vmax (V)
     - Its device and pair
     - Start-up vmax (V)
     - Its device and pair
     - Settle (cycles)
     - Wells to substrate (V)
   * - tt
     - 1.767
     - ``MKDN`` (keeper pull-down), gate-source, 51.0 ns
     - 1.821
     - ``MPRP`` (protection), drain-source, 1800.7 ns
     - 1
     - 2.855
   * - ss_hot
     - 1.837
     - ``MSWP`` (input switch), gate-source, 51.9 ns
     - 1.792
     - ``MPRP`` (protection), drain-source, 1701.0 ns
     - 1
     - 2.709
   * - ff_cold
     - 1.924
     - ``MKDN`` (keeper pull-down), gate-source, 50.7 ns
     - 1.884
     - ``MNCK1`` (clock input), drain-source, 1500.1 ns
     - 1
     - 2.997

The start-up bench settles in its first cycle because the first hold phase,
before any track phase, recharges the top of Cb through the recharge PMOS
and resets its bottom. The largest well voltage is the top of Cb's n-well,
3.0 V at ff_cold, inside the 5.5 V of the kit's well diodes. The monitor is
held to a ``.meas`` of one device's gate-bulk pair in its tests, 1.200000 V
both ways.

The fault ``keeper_wrong_rail`` puts the keeper PMOS's source and n-well on
``vss``. On a copy, the stress bench gives 2.442, 2.237 and 2.570 V (tt,
ss_hot, ff_cold), each on the keeper's gate-source pair, so the schematic
item of the vmax row fails and the faults check counts the fault as caught.
The faults
``reducer_swapped`` and ``corner_swapped`` swap min and max in the two
reducers, and the reducer tests fail on each copy.

12 CI time before the layout
----------------------------

The CI time was brought down before the block layout, without a gate, row,
corner or fault leaving the run. Each figure in the table below comes from
``.ci/run`` on a clean clone with an empty HOME and CI=true on one machine,
the two-core runs confined by ``taskset -c 0,1``. The runs before are of the
monitor landing (commit 2118f9a) and the runs after of commit d905c49. The
stages of the runs after are read from the lines that ``.ci/run`` and
``make check`` print, those of the runs before, which print no stage lines,
from the times of the files each stage wrote and from pytest's own line, and
the sign-off stages from its check times, all in seconds.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, before
     - 8 cores, after
     - 2 cores, before
     - 2 cores, after
   * - venv
     - 60
     - 44
     - 68
     - 45
   * - build and sizing
     - 336
     - 35
     - 557
     - 54
   * - pytest beside the sign-off run
     - 1,208
     - 239
     - 1,189
     - 481
   * - sign-off of the cells (drc, lvs and pex, summed)
     - 30
     - 20
     - 60
     - 67
   * - spec rows
     - 490
     - 325
     - 1,639
     - 1,328
   * - faults
     - 1,264
     - 434
     - 2,019
     - 914
   * - whole run (minutes)
     - 36.4
     - 14.0
     - 72.0
     - 39.1

Both runs before ended green. The sign-off runs before and after give the
same verdicts: drc, lvs and pex pass 13 of 13 cells, 9 of 17 spec items
pass with the rest on the pending list, and the faults check catches 12 of
14 faults, ``boost_quarter`` and ``switch_quarter`` staying listed misses.

Most of the time went into loading the kit's models. ngspice reads every
section of a ``.lib`` file, and every file that each section includes,
before it keeps the one asked for, which took about 10 s of each run on the
combined library's 19 sections. The project's own runs now write the
corner's section out as its ``.include`` lines, as the sign-off command does
for its benches. The 79 runs of the sizing went from 877 to 105
run-seconds and the 9 noise-sizing runs from 93 to 12, with the same sizes
and noise files to the byte, and a test holds one mismatch draw of an nfet
and a MiM unit equal through both forms.

The fault copies no longer run the sizing. The faults of the primitives
build the cells alone (``make cells``). ``boost_quarter`` and
``switch_quarter`` write their sizes from the patched design values and maps
with no kit run (``make fault-fft``, about 2 s against 8 minutes of sizing
on two cores) and keep the design's noise amplitudes, since neither patch
changes Cs, Co or the load. Each build rule now depends on the files that
its tool imports, and a test holds every list in the Makefile to the import
closure of its module. In the eight-core run before, the copies of
``boost_quarter``, ``switch_quarter`` and ``straps_alternate`` re-ran the
sizing (finding 31), and that of ``pair_drains_outer`` rebuilt its MOS and
resistor cells alone.

Three tests ran the whole fft deck or an old library. The held-sample test
reads 32 samples instead of 128, and gives the same figures to the printed
digit (51.93 uV sampled against 54.70 uV of 2kT/(Cs + Ctop), 93.85 uV with
the hold noise against 91.07 uV), because the least-squares weights of the
noise sources do not depend on the draw. The third-harmonic test runs a
coherent record of 29 samples and 3 cycles (1.034 MHz) with the noise off,
and reads -84.7 dBc as the 128-sample record did, against the sizing's
-84.5 dBc. Side by side on one core each, the two tests took 80 and 63 s
against 301 and 254 s. The resistor string test reads the section of the
kit's ngspice library and took 8.5 s against 38.8 s.

The sign-off benches use ngspice's KLU solver. Run side by side on three
cores each, the spec benches took 2,017 core-seconds with KLU against 2,119
with the default solver (stress 12%, pedestal 9% and fft 4% less, vgs the
same), and every figure that does not carry noise agreed to four digits or
better: vmax, vmax_startup and the vgs figures to six, the 40 pedestal
samples within 29 nV, droop within 0.15 uV and idd within 0.003 uA. The fft
deck at tt with its noise off gave sfdr 88.73 dB with KLU and 88.74 dB
without, its held samples within 1.5 uV.

pytest-xdist was not taken. pytest takes about 4 minutes of one core beside
a sign-off run of 12.7 minutes on eight cores, and on two cores the tests
and the sign-off run share the same two cores, so spreading the tests
shortens neither run.

The static track deck of the noise tests stopped on a step of its
``trnoise`` grid, and one draw in 20 stopped with "Timestep too small" at
that instant (``studies/trnoise_grid/report.rst``). It now stops half a step
off the grid, runs three draws in every CI run and requires each to finish.

The block's sign-off will simulate the extracted netlist, in which Magic
gives every finger a device of its own. The fft deck at tt on the schematic
with one card a finger (238 MOS cards against 89) ran in 549 s against
160 s for the schematic, side by side on one core each, 3.4 times as long
before any wire piece is added. The projection of the extracted block's CI
time from that factor and the benches' one-core times on the schematic
(KLU side-by-side run) is given in the table below, in core-minutes.

.. list-table::
   :header-rows: 1

   * - Stage
     - Core-minutes
     - 8 cores (min)
     - 2 cores (min)
   * - venv, build, sizing and noise runs
     - 3
     - 2
     - 2
   * - pytest beside the sign-off run
     - 5
     - 4
     - 3
   * - sign-off of the primitives and the block's cells, extraction of the block
     - 8
     - 5
     - 6
   * - spec rows on the extraction (fft 3 x 11.3, vgs 3 x 8.6, startup 3 x 6.7, stress 3 x 5.1, pedestal 40 x 0.42, feedthrough and droop 2.4)
     - 114
     - 15
     - 57
   * - faults as serial chains (``boost_quarter`` and ``switch_quarter``: extraction and fft 3 x 11.3 each; ``keeper_wrong_rail``: extraction and stress 3 x 5.1)
     - 96
     - 38
     - 48
   * - total
     - 226
     - 64
     - 116

Neither column fits 60 minutes. On eight cores the fault chains set the
time, because the sign-off command gives each of the 14 faults one core of
eight. The levers left, before the layout is drawn, are fewer and wider
fingers, the fft bench's short form in CI with the 128-sample record kept
for the datasheet, and a shorter pedestal deck (architecture section 7).

13 Cell schematics and the bootstrap cell
-----------------------------------------

The block schematic is built from four cell templates rendered from the
sizes file: ``tha_bootstrap`` (one half's input switch, boost circuit and Cb
with its own Cb reset delay and buffer, driven from that half's ``ph1b``),
``tha_gates``, ``tha_clock`` and ``tha_rail``. ``pipsah_tha`` places them
with the two capacitor arrays, and every probed net stays a net of its top
level. A flattened comparison of the block netlists before and after the
split found all 481 earlier devices with their models, sizes and junction
areas. The ten new fingers are the n half's own reset chain, and the one
shared ``rst`` became ``rstp`` and ``rstn`` (finding 29). With the noise
sources off, the fft deck at ss_hot gave an sfdr of 84.654 dB on the block
before the split and 84.659 dB after it, so the 79.7 dB of the sign-off run
of commit 976f1af at ss_hot is the sampled noise in the third harmonic's
bin. That run's figures are set beside the last landing's CI run in the
table below.

.. list-table::
   :header-rows: 1

   * - Row
     - Last landing (CI run)
     - Commit 976f1af (sign-off run)
   * - sfdr (tt, ss_hot, ff_cold)
     - 83.5, 81.0, 84.3 dB
     - 85.1, 79.7, 84.2 dB
   * - sndr (tt, ss_hot, ff_cold)
     - 72.8, 71.8, 72.9 dB
     - 72.7, 70.7, 72.8 dB
   * - idd at ff_cold
     - 152.6 uA
     - 153.2 uA
   * - vmax at ff_cold
     - 1.924 V (MKD gate-source, n half)
     - 1.921 V (``xbootn.xmkd`` gate-source)
   * - vmax_startup at ff_cold
     - 1.884 V
     - 1.884 V
   * - vgs_pairs, most
     - 1.881 V
     - 1.882 V (tt)
   * - pedestal, largest of 40
     - 0.172 mV
     - 0.160 mV

The layout generator (``pipsah/block/``) reads a cell's rendered netlist:
its MOS cards with model, W, L and the net on each terminal, the finger
count from the ``* fingers NAME N`` line that the schematic writer puts
above each card, and its instances of the file's other subcircuits. A
floorplan table in Python gives each instance its region, its row within
the region and its orientation, and each region its band and its place in
the band. Each device is a finger row of ``pipsah/prims/mos.py`` at the
netlist's finger width and length, its drain strips joined on a metal2 bus
over the top of the diffusion and its source strips on one beneath it. Each
terminal reaches a stub column of its own beside its device, a metal3 stub
takes it down to its net's metal2 trunk in the channel under the band, and
a net on more than one channel or on a block's pin gets a metal3 spine
beside the bands. Each region's well comes from the bulk nets of its
devices: the substrate inside a p-tap ring, an isolated p-well with its
p-tap ring on the bulk net inside a deep n-well whose n-tap ring is on
``vddi``, or an n-well whose n-tap ring is on the bulk net. Two bulk nets in
one region, an instance with no place, a place with no instance, an unknown
model and a garbled or off-grid size each stop the generator with the cell
and the instance named, and no GDS is written. Regions keep the kit's deep
n-well and n-well spacings, and a block keeps its capm clear of other
metal3 by capm.11.

The regions of ``tha_bootstrap`` are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Region
     - Well
     - Devices
   * - switch
     - isolated p-well on ``bb``
     - MSW, MBC, MKD
   * - protect
     - isolated p-well on ``d``
     - MPR
   * - top
     - n-well on ``bt``
     - MTP, MKP, MRC
   * - logic_p
     - n-well on ``vddi``
     - MKU, the keeper's clocked pull-up, and the PMOS of the reset delay
       and buffer
   * - logic_n
     - substrate, p-tap ring on ``vss``
     - MDS, MRS, the NMOS and MOS loads of the reset delay and buffer
   * - cb
     - none (metal)
     - Cb, 24 units six wide and four tall with no dummy ring

The cell passes DRC, LVS and extraction in the sign-off run, and the ring
check reports its three p-tap rings, four n-well rings and the Cb array's
exemption. It measures 42.3 x 66.9 um (``tha_bootstrap.area_um2`` 2827.8).
The sizing draws it in memory from the design values for the floorplan's
bootstrap columns, and ``tha_gates`` as well from a first floorplan of its
own (35.4 x 38.4 um, neither drawn as a GDS nor signed off yet) for the
middle row beside the clock row's allowance. That puts the block's box at
138.0 x 173.5 um (23,940 um2), against 111.1 x 161.1 um (17,897 um2) with
the earlier allowances of a ringed Cb for each column and the stacked
clock and gate rows. The bootstrap cell's width comes from the stub
columns, one for each terminal of each device of a band, and from the
spines.

``make design-run`` extracts ``tha_bootstrap`` with ``signoff extract`` and
runs the vgs bench at every corner and the stress bench at ff_cold through
``signoff sim``: on the schematic with the estimated loads of the boosted
nets and the phase wires, and on the block with both bootstrap cells
replaced by the extraction and the phase wires alone. The extraction gave
every boosted net more capacitance to its other nets than the sizing's
estimates, which are listed in the table below beside it.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated before (fF)
     - Extracted (fF)
   * - ``g`` (``gp``)
     - 20.0
     - 30.9
   * - ``bt`` (``btp``)
     - 45.3
     - 60.8
   * - ``bb`` (``bbp``)
     - 87.0
     - 87.7
   * - ``d`` (``dp``)
     - 25.9
     - 32.5

The sizing's added loads now follow the extraction (``doc/sizing.rst``
section 7). Its Cb rule still holds at 0.876 of ``vddi`` at ss_hot with
them, so Cb stays at 24 units. The design runs gave the figures in the
table below. The first column is the schematic with the estimates before
they followed the extraction, the second with the estimates after.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, first estimates
     - Schematic, estimates after
     - Extracted tha_bootstrap
   * - vgs_min_v (tt, ss_hot, ff_cold)
     - 1.318, 1.177, 1.461 V
     - 1.261, 1.130, 1.394 V
     - 1.262, 1.147, 1.455 V
   * - vpair_max_v (tt, ss_hot, ff_cold)
     - 1.752, 1.756, 1.828 V
     - 1.702, 1.713, 1.828 V
     - 1.747, 1.760, 1.905 V
   * - stress vmax_v at ff_cold
     - 2.111 V
     - 2.111 V
     - 1.976 V

In all three the stress bench's largest pair is the drain-source of the
PMOS of the ph1b inverter in the clock (``xclock.xmppc``) at 100.446 ns.
With ph1 and ph1b side by side at the minimum spacing, a first estimate
that put 12.5 fF between them gave 2.086 V there, so the estimate now runs
each between two ``vss`` wires. The shielded wires still take the
schematic to 2.111 V, and the same inverter at twice its width gave
1.965 V, so the phase buffers must be sized for their wires when
``tha_clock`` is drawn (``miss:design:phase_buffers``). The extracted cell's
largest vgs pair at ff_cold is the top-of-Cb PMOS at 1.905 V, against
1.828 V on the schematic. Cb between ``bt`` and ``bb`` of the extraction is
988.6 fF at ss_hot in an ngspice AC run, 2.50% above the sizing's 964.4 fF
for 24 units. The extraction's capacitor cards between the two nets,
24.1 fF, make up the difference (``miss:test:cb_extracted``).

Findings 29 to 33 are listed in the table below with what answers and
covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Answer
     - Covered by
   * - 29
     - The Cb reset delay and buffer sit in each ``tha_bootstrap`` and are
       driven from that half's ``ph1b``, so ``rst`` is local. The design
       runs carry the phase wires.
     - The stress bench at ff_cold in ``make design-run`` with the
       extracted cell (1.976 V). The extracted block is not built
       (``build:review:finding-29``).
   * - 30
     - Each well is drawn from the bulk nets of its region, and two bulk
       nets in one region stop the generator with the instance named.
     - ``tests/test_block_layout.py``, whose two-bulk case is refused and
       whose one-bulk case gives one n-well. The ``keeper_wrong_rail``
       fault on the layout is not built (``build:review:finding-30``).
   * - 31
     - Fault builds remake no sizing, and this landing measures the CI
       stages on eight and two cores.
     - The README's CI table and its stage table.
   * - 32
     - ``tha_clock`` sits in the middle row of the sizing's floorplan.
     - ``tha_clock`` and the top cell are not drawn
       (``build:review:finding-32``).
   * - 33
     - Cb drops its dummy ring. Its map says so, the ring check exempts
       exactly a one-group array whose map has no ring, and
       ``boost_quarter`` patches the new map. The sizing's box takes the
       drawn bootstrap column and the drawn ``tha_gates``.
     - The ring check's tests and its report on ``tha_bootstrap``, and
       ``tha_bootstrap.area_um2`` against the box. ``pipsah_tha.area_um2``
       is not built (``build:review:finding-33``).

14 Clock, gate and rail cells
-----------------------------

``tha_clock``, ``tha_gates`` and ``tha_rail`` are drawn by the generator of
section 13 from their rendered netlists, as ``tha_bootstrap`` is. Each is a
``[[cell]]`` of the configuration with ``parasitics = "rc"``, and each
passes DRC, LVS and extraction in the sign-off run with every earlier cell.
The generator gained the options listed in the table below. Each is off
unless a floorplan asks for it, so ``tha_bootstrap`` is drawn as before
(its GDS compares equal with ``strmcmp``).

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Option
     - Effect
     - Used by
   * - ``symmetric``
     - every band is centred on the axis x = 0 with equal gaps on either
       side, twin nets share one track, and each spine has its twin at -x
     - ``tha_gates``
   * - ``mirror`` (region)
     - the region's stub columns lie left of its devices and its taps on
       the right, so that a region and its mirrored twin meet on the axis
     - ``tha_gates``
   * - ``share_tracks``
     - nets whose trunks do not overlap in x share a channel track
     - ``tha_clock``
   * - ``rise`` (region)
     - the region's stubs go up to the channel above its band, so an NMOS
       band under its PMOS band shares that channel
     - ``tha_clock``
   * - ``cross_trunks``
     - the named ports run on channel trunks of their own from the cell's
       left edge to its right edge, in place of a spine
     - ``tha_clock`` (``ph1``, ``ph1b``, ``clk``)
   * - ``edge_trunks``
     - the named ports run on channel trunks to the cell's right edge, in
       place of a spine
     - ``tha_clock`` (``ph1e``, ``ph1eb``, ``ph2``, ``ph2b``)
   * - ``ring_ties``
     - a source of a region's bottom row or a drain of its top row on the
       well's own net is strapped to the ring's side on metal2 instead of
       taking a stub column
     - ``tha_clock``
   * - ``tucked_spines``
     - the spines stand beside the stub columns and clear only the regions
       level with the channel tracks, so they may run under a band that
       ends above them
     - ``tha_clock``
   * - ``gap`` (place)
     - a length left empty in the row before a device, so that a delay
       PMOS stands over its NMOS when a MOS load sits beside that NMOS
     - ``tha_clock``
   * - ``outer_spines``
     - the named ports take the outermost spines in the given order, and
       those spines run the whole height of the cell
     - no cell (the generator's tests)
   * - ``fold`` (place)
     - a device's fingers are drawn as that many stacked finger rows, with
       the region's taps between them
     - ``tha_rail``
   * - resistor units
     - a res_high_po card is drawn as a unit of ``pipsah/prims/res.py`` at
       the card's length, in the n-well of its bulk net
     - ``tha_clock``, ``tha_rail``

The regions and wells of the three cells are listed in the table below, with
the rings that the ring check reports on each.

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 32

   * - Cell
     - Region
     - Well
     - Devices
   * - ``tha_clock``
     - logic_p, logic_n
     - n-well on ``vddi``; substrate in a p-tap ring on ``vss``
     - the clock input, the hold NOR and the phase buffers, 21 gates in
       each ring
   * - ``tha_clock``
     - delay_p, delay_n
     - n-well on ``vddi``; substrate in a p-tap ring on ``vss``
     - the track NOR and the 12 loaded delay stages (D2, D1 and the eight
       of D3), each MOS load beside its inverter's NMOS, 14 PMOS and 26
       NMOS gates
   * - ``tha_clock``
     - divider
     - n-well on ``vddi``
     - the 13 res_high_po units of the ``clk`` divider
   * - ``tha_gates``
     - readout_p, readout_n
     - n-well on ``vddi`` under LVTN; p-tap ring on ``vss``
     - the readout gate between ``bp`` and ``bn`` on the axis, 6 gates
   * - ``tha_gates``
     - top_p_pfet, top_p_nfet and their mirrored twins
     - two n-wells on ``vddi`` under LVTN; two p-tap rings on ``vss``
     - the top-plate gates of ``voutp`` (left) and ``voutn`` (right), 20
       gates in each ring
   * - ``tha_rail``
     - decap
     - substrate in a p-tap ring on ``vss``
     - the decoupling NMOS folded in four rows of eight fingers, 32 gates
   * - ``tha_rail``
     - divider
     - n-well on ``vddi``
     - the 13 res_high_po units of the ``vddi`` divider

In ``tha_clock`` each stage's NMOS sits under its PMOS and rises into the
channel between them, so a stage's own nets stay short. The phases leave on
metal2 trunks of the middle channel. ``ph1``, ``ph1b`` and ``clk`` reach both
side edges, one towards each bootstrap column, and the gate phases
(``ph1e``, ``ph1eb``, ``ph2`` and ``ph2b``) reach the right edge, which
faces ``tha_gates``. ``ph1`` and ``ph1b`` run side by side across the whole
cell, so their coupling is in the extraction and in the design run.
``tha_gates`` keeps ``voutp`` and ``voutn`` on the channel at its bottom
edge, towards the output array, and ``bp`` and ``bn`` on the channel under
the readout gate, towards the hold array. The top-plate halves are exact
mirrors to the nanometre (a test compares them). ``tha_rail`` is one band
for the block's bottom row, the decoupling folded into the fewest rows that
keep the cell under 110 um wide.

Each drawn cell is set beside its place in the sizing report's box in the
table below. The allowances are those the box took before the cells were
drawn (section 13 and ``doc/sizing.rst`` section 9).

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn (um)
     - Area (um2)
     - Allowance in the box
   * - ``tha_bootstrap``
     - 42.3 x 66.9
     - 2827.8
     - a column 27.2 x 75.5 um with a ringed Cb
   * - ``tha_gates``
     - 54.0 x 30.3
     - 1638.2
     - the 8 um gate row under the clock row
   * - ``tha_clock``
     - 76.7 x 47.1
     - 3610.5
     - the 18 um clock row across the middle
   * - ``tha_rail``
     - 101.8 x 52.1
     - 5304.6
     - none, under the output array's ``vss`` plates

The box with every cell as drawn is 217.4 x 234.3 um (50,937 um2), against
the 18,000 um2 target and the 20,000 um2 stretch row, and against 17,897 um2
with the allowances. The four cells (the bootstrap cell twice) and the two
arrays alone cover 24,920 um2, and 21,840 um2 with all of the output
array's area over ``tha_rail``, so no placement of these cells meets the
stretch row. The clock sets most of the width. The arrays and bootstrap
columns are 133.3 um wide, which leaves 37.7 um on either side of
``tha_gates``, and the 76.7 um clock, counted on both sides of the axis,
takes the row to 211.4 um. The same cells with the clock on the axis under
the gates give a box of 139.3 x 266.5 um (37,120 um2). ``tha_rail`` is
larger than the output array (40.8 x 75.5 um), so it sits in a bottom row,
which adds 52.1 um to the height. The clock's outline and place are left to
the top cell (``build:review:finding-32``). A first clock of two tiers with
its phases on spines at one edge measured 97.5 x 50.7 um (4944.7 um2) with
the same netlist, and it passed DRC, LVS and extraction as well.

The design runs of this landing found an error in the estimated loads of
section 13. The phase wires' shields had been written on ``xdut.vss``, which
is no net of the block, so the two shields were one floating node, and
``ph1`` and ``ph1b`` were coupled by 6.25 fF through it. The loads now name
the block's ports as the bench does, and a test holds that. With the fix the
stress bench at ff_cold on the schematic gave 1.917 V with the ``ph1b``
inverter at one finger and 1.916 V at three, so the inverter keeps one
finger. The 2.111 V of section 13, and the conclusion drawn from it that the
phase buffers must be sized for their wires, came from the floating node
and are withdrawn.

The same runs showed that the input switches were still conducting when
``ph2`` rose. With four stages in the D3 delay, an input switch's gate was
above 0.4 V for 65 to 75 ps after ``ph2`` crossed half of ``vddi`` at
ff_cold and for about 80 to 100 ps at ss_hot. With six stages the lead was
76 to 86 ps at ff_cold and 204 to 224 ps at ss_hot. With eight the switch is
off 194 ps before ``ph2`` at ff_cold and 483 ps at ss_hot in the schematic
runs of the table below, so D3 has eight stages. The 0.4 V threshold is
below the kit NMOS threshold of 0.68 to 0.76 V (one 3 um finger at 0.1 V
drain-source, ngspice operating point) at every corner. The non-overlap
reading needs a gap of at least 300 ps between the fall of one phase and the
rise of the next at half of ``vddi``, because the phases' 10 to 90% edges
reach 304 ps at ss_hot.

``make design-run`` extracts the four cells with ``signoff extract`` and runs
each bench through ``signoff sim`` two ways: on the schematic with the
estimated loads, and on the block with every cell replaced by its
extraction, each half's ``ph1`` and ``ph1b`` taken through an estimated
branch of the top-level wire (55 um of metal2 at 0.14 um, 49.1 ohm as a pi
section) from the clock's port. The figures of the run of commit a572d74
are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic, estimated loads
     - Extracted cells, top-level wires
   * - sfdr
     - ss_hot
     - 81.99 dB
     - 78.68 dB
   * - sndr
     - ss_hot
     - 71.80 dB
     - 70.60 dB
   * - idd
     - ff_cold
     - 158.9 uA
     - 155.0 uA
   * - vgs_min_v
     - tt, ss_hot, ff_cold
     - 1.263, 1.132, 1.394 V
     - 1.259, 1.134, 1.433 V
   * - vpair_max_v
     - tt, ss_hot, ff_cold
     - 1.702, 1.716, 1.828 V
     - 1.744, 1.757, 1.840 V
   * - stress vmax_v
     - ss_hot
     - 1.611 V (``xbootn.xmrs`` drain-gate)
     - 1.604 V (``xbootp.x37`` gate-source)
   * - stress vmax_v
     - ff_cold
     - 1.917 V (``xbootn.xmrs`` drain-gate)
     - 1.947 V (``xclock.x20`` gate-bulk)
   * - startup vmax_v
     - ff_cold
     - 1.888 V (``xclock.xmnrc`` drain-source)
     - 1.883 V (``xclock.x20`` gate-bulk)

Every figure meets its row on both. Magic names the extracted devices by
number. ``xclock.x20`` is the PMOS of the first D3 stage (gate on ``d1``,
source and bulk on ``vddi``), and ``xbootp.x37`` a MOS load of the reset
delay (gate on ``rstd``, source on ``vss``). The held samples of the
extracted block at ss_hot have an amplitude of 0.5104 V against 0.5243 V on
the schematic, 2.7% less. The extracted ``tha_gates`` holds four capacitor
cards of 21.3 fF between ``voutp`` and ``vcm``, and as many between
``voutn`` and ``vcm``, which the sizing's Ctop (1.264 pF) does not count.
They lower the gain Cs over Cs plus Ctop by 2.3%.

The phase figures of the stress runs are listed in the table below. The
non-overlap is the least gap of any pair of phases over the run, and the
lead is the time from the last instant an input switch's gate is above
0.4 V to the rise of ``ph2`` at half of ``vddi``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted cells
   * - least non-overlap
     - ss_hot
     - 609 ps (``ph2b`` to ``ph1e``)
     - 1914 ps (``ph2b`` to ``ph1e``)
   * - least non-overlap
     - ff_cold
     - 321 ps (``ph2b`` to ``ph1e``)
     - 1053 ps (``ph2b`` to ``ph1e``)
   * - input switches off before ``ph2``
     - ss_hot
     - 483 ps
     - 2462 ps
   * - input switches off before ``ph2``
     - ff_cold
     - 194 ps
     - 1417 ps
   * - ``ph1`` skew, n half after p
     - ss_hot, ff_cold
     - one net
     - 0.0 ps, 0.0 ps

The extracted clock's delay chains are slower than the schematic's, so every
gap grows, and the track phase is shorter by the same amount. The skew reads
0.0 ps because both halves take ``ph1`` from one port of the clock through
equal estimated branches. The skew of the drawn branches comes with the top
cell.

The extracted runs took ten to fourteen times as long as the schematic runs
of the same benches. The runs of this table went eight at a time on six cores
with the two-core CI run beside them. The extracted fft runs took 55 and
57 minutes and the schematic ones 5.2 and 5.7 minutes, and the vgs runs 47
against 3.5 to 3.8 minutes. The four extracted cells hold 9,604 resistors,
most of them Magic's meshes of wide metal (``tha_clock`` 4,077,
``tha_gates`` 2,828, ``tha_rail`` 1,949 and ``tha_bootstrap`` 750), and
the configuration sets ``patience = 4`` so that an extracted run stays
inside the time-out of ``signoff sim``. The terminal-pair monitor's raw file
of an extracted stress run is about 2 GB, and reading the phases of the four
stress runs took the table's command about 15 minutes.

The weaknesses that this landing leaves are listed below.

- The readout gate's band is centred on the axis but is not a mirror, as
  its PMOS lies left of the axis and its NMOS right of it. In the extraction
  of the design run ``bp`` has 1.54 fF to each of ``ph2`` and ``ph2b`` and
  0.63 fF to ``vddi``, and ``bn`` 0.70 fF and 3.03 fF. The top-plate halves
  are exact mirrors, and ``voutp`` and ``voutn`` see equal capacitance to
  every net of the cell.
- In ``tha_gates`` the ``bp`` and ``bn`` trunks lie about 10 um below the
  cell's top edge, and the metal3 stubs of ``ph1e`` and ``ph1eb`` cross the
  ``voutp`` and ``voutn`` trunks inside the cell, at right angles and with
  no ``vss`` between them.
- The ``vddi`` and ``clk`` dividers have no dummy units at the ends of their
  strings, so the end units see other neighbours than the inner ones.
- ``tha_clock`` is more than twice as wide as the room beside ``tha_gates``,
  and ``tha_rail`` does not fit under the output array (``doc/sizing.rst``
  section 9).
- Magic's resistance meshes make the extracted block about ten times slower
  to simulate than its schematic, and the terminal-pair monitor's raw file
  of the extracted block's stress run is about 2 GB.

Findings 9, 24 and 32 stand as listed in the table below after this landing.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Answer
     - Covered by
   * - 9
     - Every cell of the block extracts, and the design run runs every
       bench that the extracted block will carry.
     - The extracted runs of ``make design-run`` take about ten times as
       long as the schematic's, so the extracted block is not yet inside
       the CI budget (``build:review:finding-9``).
   * - 24
     - The sizing's box takes every cell as drawn.
     - ``doc/sizing.rst`` section 9, 50,937 um2 against the 18,000 um2
       target. The block layout is not built
       (``build:review:finding-24``).
   * - 32
     - ``tha_clock`` is drawn and signed off, with ``ph1``, ``ph1b`` and
       ``clk`` at both side edges and the gate phases at the edge that
       faces ``tha_gates``.
     - The clock is more than twice as wide as the room beside the gates,
       and its place and the top cell are not drawn
       (``build:review:finding-32``).

15 Crossings beyond the three corners
-------------------------------------

The specification's table holds at every crossing of 1.62 V to 1.98 V and
-40 C to 125 C with tt, ss and ff transistors, and the sign-off
configuration's corners take three of those crossings. The bench ``fft64``
is the fft deck rendered with a 64-sample record of 7 cycles (1.09 MHz),
with its noise sources on. Its rows ``sfdr_cold``, ``sndr_cold`` and
``discharged_cold`` take ss transistors with res and cap high at -40 C, at
1.62 V and at 1.98 V, and ``sfdr_cold_tt`` and ``sndr_cold_tt`` take tt
transistors at -40 C, at 1.62 V and at 1.8 V. Both fft decks read the two
input-switch gates at mid-hold, and the rows ``discharged`` and
``discharged_cold`` count the hold phases in which either gate stands
above 0.1 V. The sizing takes the track path and the readout at -40 C and
1.62 V with tt and with ss transistors (``tt_cold`` and ``ss_cold`` in
``doc/sizing.rst`` sections 1 and 5). The two repairs are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 32 28

   * - Failing case
     - Fix
     - Covered by
   * - At ss, -40 C, the gate-drain charge of MTP drove ``kg`` below
       ``vss``, MTP stayed on, and every second hold left the gate up.
     - MKU, a PMOS from ``vddi`` on ph1, holds ``kg`` at ``vddi`` in hold.
     - ``discharged_cold``
   * - At -40 C with tt and ss transistors, the top-plate and readout
       gates, driven from ``vddi``, sat below threshold near 0.9 V.
     - Their PMOS are ``pfet_01v8_lvt``, L 0.35 um.
     - ``sfdr_cold_tt``, ``sndr_cold_tt``, ``sfdr_cold``, ``sndr_cold``

The same bench ran on the schematic of the two repairs at all 27 crossings
of tt, ss and ff (each with its corner's res and cap), -40 C, 27 C and
125 C, and 1.62 V, 1.8 V and 1.98 V, in one ``signoff sim``. No hold phase
of any crossing left a gate above 0.1 V, and every crossing met the sfdr
and sndr limits. The least figures are listed in the table below; the
largest idd was 129.8 uA (ff, 125 C, 1.98 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Crossing
     - Next least
   * - sfdr
     - 74.8 dB
     - ff, 125 C, 1.62 V
     - 78.4 dB (ff, 125 C, 1.98 V)
   * - sndr
     - 70.1 dB
     - ff, 125 C, 1.62 V
     - 71.3 dB (ss, 125 C, 1.98 V)

The block with every cell replaced by its own extraction (the netlist of
``make design-run``, each half's ph1 and ph1b through an estimated branch)
ran the four fft64 crossings of the rows in one ``signoff sim``. The
figures are listed in the table below; no hold left a gate up.

.. list-table::
   :header-rows: 1

   * - Crossing
     - sfdr (dB)
     - sndr (dB)
   * - ss, -40 C, 1.62 V
     - 83.7
     - 73.8
   * - ss, -40 C, 1.98 V
     - 83.4
     - 73.6
   * - tt, -40 C, 1.62 V
     - 83.5
     - 73.9
   * - tt, -40 C, 1.8 V
     - 83.1
     - 74.2

At ff, 125 C, 1.62 V the third harmonic is -73.3 dBc. There the low
threshold costs margin: with the standard PMOS in the top-plate gates and
the low-threshold one in the readout gate, the same crossing gave 79.0 dB
of sfdr, and the whole standard design 81.8 dB, in scratch runs of this
landing. The stress bench at 125 C and 1.98 V, which no row holds, gives
2.152 V (ff) and 2.158 V (tt) on the input switch's gate-source pair at
the first track on the schematic of the two repairs, and gave 2.168 V (ff)
before either (``miss:design:vmax_hot_high``).
