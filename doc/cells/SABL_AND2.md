# SABL_AND2

SABL_AND2 is the sense-amplifier-based AND2 and NAND2 gate of Charge Recycling Sense Amplifier Based Logic (Tiri, Verbauwhede), sections 2.1 and 2.5. It takes dual-rail domino inputs and gives dual-rail domino outputs, so it drives the next differential gate directly. It is built so that every cycle charges the same nodes, but its energy per cycle still depends on the operands beyond the specification's NED and NSD limits (specification results, Energy masking).

| Pin | Direction | Function |
|---|---|---|
| A, A_N | input | first operand, dual rail |
| B, B_N | input | second operand, dual rail |
| CLK | input | precharge while low, evaluate while high |
| Y | output | CLK & A & B |
| Y_N | output | CLK & (B_N \| A_N & B) |
| VDD, VSS | supply | 1.2 V core supply |

## Operation

While CLK is low, two clocked PMOS precharge the sense nodes to VDD and the static output inverters hold Y and Y_N low. While CLK is high, exactly one output rises once its inputs arrive. Inputs must be low during precharge and monotonic during evaluation. An input pair may still be at 0 and 0 (the spacer) when CLK rises, and the gate then waits for it. With the B pair at the spacer, neither output rises, so Y_N is written as CLK & (B_N | A_N & B), which equals CLK & (A_N | B_N) for complementary inputs.

M1, the transistor between the two internal nodes, is always on and is drawn 1.50 um long. A shorter M1 lets the charge that W takes from one side decide the sense amplifier before the second input pair arrives.

## Figures

Delay, transition, energy, pin capacitance and leakage at tt and ss_hot are in the Liberty files under `lib/`, and the specification results (Characterisation) list them at 40 ps and 4 fF with the run that made them. The energy masking figures (NED, NSD, E_int, E_clk, E_data and peak current) are in the specification results (Energy masking).
