# CRSABL_AND2

CRSABL_AND2 is the charge-recycling sense-amplifier-based AND2 and NAND2 gate of Charge Recycling Sense Amplifier Based Logic (Tiri, Verbauwhede), section 2.5. It takes dual-rail domino inputs and gives dual-rail domino outputs, so it drives the next differential gate directly. It is built so that every cycle charges the same nodes, but its energy per cycle still depends on the operands beyond the specification's NSD limit everywhere and its NED limit everywhere but at tt and 125 C (specification results, Energy masking). It draws less energy and a lower peak current than SABL_AND2 because one clocked PMOS shares the charge of the high sense node with the low one at the start of precharge.

| Pin | Direction | Function |
|---|---|---|
| A, A_N | input | first operand, dual rail |
| B, B_N | input | second operand, dual rail |
| CLK | input | precharge while low, evaluate while high |
| Y | output | CLK & A & B |
| Y_N | output | CLK & (B_N \| A_N & B) |
| VDD, VSS | supply | 1.2 V core supply |

## Operation

While CLK is low, Y and Y_N are low and the sense nodes settle to about VDD - |Vtp|. They equalise through one PMOS whose drive fades as they converge, slowest at ss and -40 C, so the gate is specified at a 20 MHz clock (25 ns precharge). The specification results give what is left of the last result after 25 ns at each corner. While CLK is high, exactly one output rises once its inputs arrive. Inputs must be low during precharge and monotonic during evaluation, as in any domino stage. An input pair may still be at 0 and 0 (the spacer) when CLK rises, and the gate then waits for it. With the B pair at the spacer, neither output rises. Y_N is therefore written as CLK & (B_N | A_N & B), which equals CLK & (A_N | B_N) for complementary inputs.

Cascade the gate in domino fashion only. A p-type stage would leave the next gate's inputs near Vtn, where its input transistors leak.

## Feedback network

M1, the NMOS between the two tails, is open at the start of evaluation and closes once one output has risen. Two PMOS drive its gate (FEEDBACK): MP6 passes Y while Y_N is low, and MP7 passes Y_N while Y is low. FEEDBACK therefore follows whichever output rose and falls back to about one PMOS threshold in precharge. The network has no node whose charge depends on which output rose. The first network, a NOR2 of Y and Y_N followed by an inverter, had a series node that discharged only when Y rose and was replaced for that reason. The specification results compare the two and two other symmetric forms.

The clocked foot (MN7) is 0.45 um wide, against 0.30 um for every other NMOS, so that the extracted gate keeps its delay ratio to SABL_AND2 within the specification's limits.

## Layout

The cell is 14 sites wide (6.72 um), two sites more than SABL_AND2, and each rail is drawn as the mirror image of the other wherever the pull-down network allows.

| Row | Content |
|---|---|
| Lower (outputs) | One PMOS chain VDD, MP2, SENSE_Y, MP5, Y_N, MP7, FEEDBACK and its mirror image FEEDBACK, MP6, Y, MP4, SENSE_YN, MP3, VDD, split at FEEDBACK for the poly contact of the feedback riser. The restorer NMOS share one VSS contact under the outputs, and the sense NMOS sit under the sense nodes. |
| Upper (network) | The pull-down network on one strip, W, A, TAIL_Y, M1, TAIL_YN, A_N, W, B, Z, B_N, TAIL_YN, with M1 on the centre line, and the foot at the right end. MP0 sits above M1. |

The outputs and the sense nodes run straight from their NMOS to their PMOS, and Y and Y_N are the pins. Each sense node reaches the gates on the other side on a poly jumper under both outputs, and MP6 and MP7 take their gates from the other output on two Metal1 tracks under the chain. FEEDBACK rises on poly at the centre line and comes down on Metal1 between MP0's contacts onto M1's gate. The tails and the sense nodes rise on poly outside the chain and reach M1 and MP0 on Metal1 tracks of equal length. CLK runs from MP0's gate to the foot on a Metal1 track, and a second CLK track that ends at nothing mirrors it on the left, so both rails couple to the clock alike. The specification results (After extraction) give the wiring of each net and of each matched pair.

## Output restorer

Each output is restored to full swing by the two-transistor circuit of Figure 3 (right) of the paper, whose PMOS is fed from the other sense node, so no current flows from VDD during precharge. Its drive is weaker than a static inverter's: its NMOS discharges the output in precharge from a sense node at about VDD - |Vtp|, so each output takes at most 5 fF, a load that it brings below 10% of VDD within 25 ns of precharge at ss, 1.08 V and -40 C under the kit's mismatch models (specification results, Largest output load of the AND2 gates). The paper's high-Vt restorer (Figure 3, left) needs a high-Vt PMOS that SG13G2 does not offer, so it is not built. CRSABL_AND2_EN offers the enable-gated restorer (Figure 3, middle) instead, with an extra input EN.

## Figures

Delay, transition, energy, pin capacitance and leakage at tt and ss_hot are in the Liberty files under `lib/`, and the specification results (Characterisation) list them at 40 ps and 4 fF with the run that made them. The energy masking figures (NED, NSD, E_int, E_clk, E_data and peak current) are in the specification results (Energy masking).
