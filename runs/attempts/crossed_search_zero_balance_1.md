# crossed_search_zero_balance, attempt 1

Change: none in the circuit since the crossing last missed. The search crossings of the crossed-corner
note ran before the bias's PMOS mirror became 16 and 128 units of W=2 L=8, so we searched
ss_low_supply_hot again on the present bias and the extracted array, without a mismatch sample.

Figure: L bit 2's word error is still 2 codes. The transistors gave d1 = +0.5, d2 = +0.5, w = +1,
the model on the same run's DC currents d1 = -0.5, d2 = -0.5, w = -1. In those DC currents L bit 2
carries 161.839 nA and its reference (bits 0 and 1 and the dummy) 0.0038 nA more, so the model
decides on a difference of under 4 pA. Bit 5 was 1 code off and the top unary cell 0.

Command: `signoff sim runs/corners/crossed.toml search --corner ss_low_supply_hot --out build/crossed_search_ss_low_supply_hot`
