Crossed corners
===============

The locked corners pair slow transistors with low supply and cold, and fast transistors with high
supply and heat. A wearable can meet the other pairings too, so we ran each block's shortest bench once
at the crossings that the specification's ranges allow. The bias is judged by the startup bench, the
array by the compliance bench, and the sense path and comparator by the search bench. These runs are
not part of CI. The locked corners stay as they are.

How they were run
-----------------

The crossings are the corners of ``runs/corners/crossed.toml``, which lists the same blocks and
benches as ``signoff/scitrim.toml`` and holds each to the same limit. Each bench was run as

.. code-block:: sh

   make extracted
   signoff sim runs/corners/crossed.toml startup -j 2 --out build/crossed_startup
   signoff sim runs/corners/crossed.toml compliance -j 2 --out build/crossed_compliance
   signoff sim runs/corners/crossed.toml search --corner NAME --out build/crossed_search_NAME

Every figure comes from the extracted array, its parallel units merged as in every bench. The search
crossings ran while the bias's PMOS mirror was still 4 and 32 units of W=2 L=4, before it became 16
and 128 units of W=2 L=8 at half the density for a smaller spread. That change sets the same vbn within
its mismatch, and the startup and compliance crossings were run again on the present bias. No crossing
has a mismatch sample, so every cell sits at its nominal current. Two crossings were also searched
with the two mismatch samples of the locked search rows (``--samples 2 -j 2``).

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Start-up (us, at most 32)
     - Full scale (uA)
     - Compliance (LSB, at most 1)
     - Word error, u15 and l5 (codes, at most 1)
     - Word error, l2 (codes, at most 1)
   * - ss_high_supply_cold
     - ss, 1.98 V, 0 C, high
     - 22.5
     - 41.17
     - 0.18
     - 1
     - 1
   * - ss_low_supply_hot
     - ss, 1.62 V, 70 C, high
     - 23.2
     - 41.14
     - 0.06
     - 1
     - 2
   * - ff_low_supply_hot
     - ff, 1.62 V, 70 C, low
     - 21.9
     - 41.12
     - 0.09
     - 0
     - 0
   * - ff_high_supply_cold
     - ff, 1.98 V, 0 C, low
     - 21.3
     - 41.15
     - 0.23
     - 0
     - 0
   * - sf_low_supply_cold
     - sf, 1.62 V, 0 C, typical
     - 22.1
     - 41.05
     - 0.10
     - 1
     - 0
   * - fs_low_supply_cold
     - fs, 1.62 V, 0 C, typical
     - 22.8
     - 41.07
     - 0.07
     - 1
     - 1
   * - sf_high_supply_hot
     - sf, 1.98 V, 70 C, typical
     - 22.1
     - 41.21
     - 0.18
     - 0
     - 1
   * - fs_high_supply_hot
     - fs, 1.98 V, 70 C, typical
     - 23.0
     - 41.22
     - 0.15
     - 0
     - 1
   * - ss_passives_low
     - ss, 1.62 V, 0 C, low
     - 23.2
     - 41.07
     - 0.07
     - 1
     - 1
   * - ff_passives_high
     - ff, 1.98 V, 70 C, high
     - 22.1
     - 41.21
     - 0.18
     - 0
     - 1

What failed
-----------

The bias starts within 23.2 us and the full-scale current stays within 0.4% at every crossing, and
compliance keeps a wide margin. The search missed its 1-code limit by one code at one crossing,
ss_low_supply_hot, on L bit 2, whose nominal balance is exactly zero: it is 4 units against bits 0 and
1 and the dummy, also 4 units. With no mismatch the difference that the search weighs is a small
fraction of a C-DAC unit, so each of the two searches returns plus or minus half a unit and the swap
sum is -1, 0 or +1 by the sign of that fraction. The transistors gave +1 where the model's search on
the DC currents gave -1. Both agree that the cell is balanced within half a unit (5 nA, an eighth of
an LSB), but the row counts the step from -1 to +1 as 2 codes. The same knife edge gave 2 codes for
L bit 5 at ss_high_supply_cold and for L bit 2 at sf_high_supply_hot in earlier runs on the schematic
with estimated wire loads, and 1 code on the extracted array. Both crossings were searched again with
the two mismatch samples of the locked rows, and every word was within 1 code.

We searched ss_low_supply_hot three more times (``runs/attempts/crossed_search_zero_balance_*``): on
the present bias, with the benches' present numerics (KLU, one deck for the cell currents), and with
the DC currents solved at tolerances a thousand times tighter. Each gave 2 codes again. In the DC
currents L bit 2's reference exceeds the bit by 3.8 pA at both tolerances, a ten-thousandth of an
LSB, so the model's side is settled, and some other small effect in the transistors' transient
search outweighs it in both swap states. No circuit change can set the sign of a difference that small, and
any mismatch moves the balance nA away from zero.

A fourth search (``runs/attempts/crossed_search_zero_balance_4.md``) ran on the cheaper search bench
with a digital clock, at first at reltol 3e-3. It gave d1 = +0.5, d2 = -0.5, w = 0 for L bit 2, 1 code
from the model's -1 and within the row's limit. The same deck at ngspice's default reltol of 1e-3,
which the bench keeps, gave +1 again, 2 codes, and L bit 5 one code. The sign that the transistor
search reads at this balance therefore follows Newton's tolerance: 3.8 pA lies below what the
transient resolves, and neither figure says more than that the cell is balanced within half a
C-DAC unit. The row stays in ``signoff/pending`` with that reason.

Leakage of the idle bus switches
--------------------------------

One effect that the swap does not cancel is the current that the idle cells' off bus switches take
from the buses: 25 switches hang on ``busa`` during L bit 2's search (the unary cells, L bits 3 to 5
and the C-DAC) and 11 on ``busb``. The cell-current deck holds the buses by sources and takes each
cell's current as a difference between steps, so these currents are not in the model's DC currents.
``runs/corners/bus_leakage.py`` sizes them. It sets the select lines of L bit 2's search with the
sense path on and the equalise switch closed, moves the bus terminal of each idle switch to a node
of its own held at its bus's voltage, and reads the current into those nodes; an ideal open would
take none. It ran as

.. code-block:: sh

   signoff sim runs/corners/bus_leakage.toml bus_leakage --corner tt,ss_cold,ff_hot,ss_low_supply_hot -j 2 --out build/bus_leakage

.. list-table::
   :header-rows: 1

   * - Corner
     - Bus voltage (V)
     - Taken from busa (pA)
     - Taken from busb (pA)
     - busa less busb (pA)
   * - tt
     - 0.855
     - 21.4
     - 9.4
     - 12.0
   * - ss_cold
     - 0.610
     - 15.2
     - 6.7
     - 8.5
   * - ff_hot
     - 1.130
     - 32.9
     - 13.6
     - 19.3
   * - ss_low_supply_hot
     - 0.743
     - 23.2
     - 9.3
     - 13.9

The figures are the same in both swap states. They follow the bus voltage at 1 pS a switch, which is
ngspice's gmin across each switch's junction, and real leakage adds only 0.04 pA on ``busa`` at tt
and about 4.7 pA at 70 C (1.1 pA on ``busb`` at the crossing). At most 33 pA, they are under a hundredth
of the half C-DAC unit (5 nA) that a search resolves, so the locked rows do not feel them.

They do not explain the crossing either. The mirror-transfer decks of the model hold the whole top
with the same idle switches, so the offsets that they give the model already carry the difference:
busa's excess adds to the diode side in swap 0 and to the ``hz`` side in swap 1. At the crossing the
model's offsets were +0.022 and -0.005 nA (attempt 2), half their difference 13.5 pA against the
13.9 pA measured here. Adding the leakage to the DC currents would count it twice. And its sign is
the model's: ``busa`` takes more, so L bit 2 on ``busa`` looks larger and its word goes toward -1,
while the transistors read +1. In the fourth search's deck we also moved the idle switches of the
unary cells and the L bits off the buses onto held nodes, an ideal open; L bit 2's word stayed as it
was. The row therefore stays listed.
