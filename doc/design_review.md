# Design review findings

Each finding of the review of the PORTIS plan is listed with the run that covers it and its state. Figures come from the schematic (transistor level, estimated wire loads) unless a row says otherwise. "signoff run" means `signoff run signoff/portis.toml`, and "signoff sim B --corner C" means one bench at one corner.

## First review

| id | failing case | fix | covered by | state |
|---|---|---|---|---|
| R1 | The npn13G2 card has forward and reverse gain in the hundreds, so a saturated arm is ohmic and Ron barely moves with base current. A trim threshold of a few thermal voltages on Vce then returns nosat at every corner, or needs more accuracy than the comparator has. | Drive is sized to the knee of Ron(Ib). Saturation is judged by forward gain: the replica carries a test current from a mirror, and vth lies between the saturated and the unsaturated collector level. | arm bench (Ron, Vbe and Coff at every corner); trim bench (code_error, il_delta_db) at every corner; the replica sweep in doc/trim.md | done here |
| R2 | The test current had no compliance, so an unsaturated replica drove its collector towards avalanche and could void a run. | A PMOS mirror gated by trim_en sources the test current, so col stays below vdd and nothing flows when idle. The sweep covers codes 1 to 15 and reports 15 where none saturates. code_error is an absolute value. | trim bench prints col_max_v; system bench prints col_max_v and vth_max_v over the search and the fall of trim_en | done here |
| R3 | Every new analysis restarts the d_cosim instance with its outputs at zero, so an .sp after the search saw code 0. | The bench reads the search result after the transient and sets bench sources in series with the code pins to it, in the same ngspice run. | trim and trim_mc print sar_code and arms_code (the code read on the pins at the .sp) and exit non-zero where they differ | done here |
| R4 | The line end could not absorb the off arm (three pi sections left 16.7 fF at the throw), and a base feed near 190 ohm made Cbc a lossy shunt. | One pi section per line with 64 fF at each end, 40 fF of it taken by the off arm and 5 fF by wiring, and a 1.0 kohm base resistor per device. | sparam at every corner (insertion and return loss); arm bench coff_ff | done here |
| R5 | Vbe at 1.08 V, 0 C and slow is higher than the specification's 0.85 V, and resistive drive spreads full-scale current over corners, so a large full scale fails the power row. | Full scale at the Ron knee, about 0.1 mA a device at slow, with a 0.8 mW budget at typical. | power at typical; arm bench Vbe at slow; the crossings in doc/crossings.md | done here |
| R6 | A base feed ten times too long trips no row, since Ron is ohmic. | The model fault is arm devices at Nx=1. | that fault, with the model | open: comes with the model |
| R7 | Power handling from breakdown alone is optimistic, because the off arm's collector clamps through the base-collector junction. | A transistor transient of the through throw at 0 C and 85 C gives clamp, compression and breakdown margin for the model and the datasheet. | that transient | open: comes with the model and the datasheet |
| R8 | A 50 GHz tone through the whole system transient needs 1 ps steps for over 100 ns. | The search runs with no tone, and the tone runs only in 2 ns windows after each settling. | system bench; CI time in the README | done here |

## Second review

| id | failing case | fix | covered by | state |
|---|---|---|---|---|
| S1 | Each bench searched again at the corner's own supply and temperature, while the product keeps one code from wafer sort. A die trimmed at 1.2 V and 27 C loses about half its drive at 1.08 V and 0 C. | The sort condition is 1.2 V and 27 C. trim, trim_mc and system run the search there on the die of the corner's process, hold the code, and measure at the corner's supply and temperature. The test current is set so that the code held from sort still gives il_delta_db under 0.3 dB at slow. | trim, trim_mc and system at every corner | done here |
| S2 | The RF and model rows must hold on the extracted core, but the models configuration simulates the schematic. | sparam and model must include the core netlist extracted in the same run at every corner, and fail where it is missing. | the layout of the core and its key in the configuration | open: the RF rows stand in signoff/pending until the core is drawn |
