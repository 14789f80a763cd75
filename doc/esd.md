# ESD at the antenna port

ant, tx and rx are joined at DC through the inductors of the lines, and every arm sits behind its DC blocks. The DC path of all three ports to vss is the shorted quarter-wave stub of 85 ohm at the T-junction (lstub and rstub in spice/portis_lines.sp), which is a short at DC and an open at 50 GHz. A discharge into ant passes through the junction section's inductor and down the stub, and a small share leaves through the throw lines into whatever terminates tx and rx. The arms see the pulse only through their DC blocks.

No junction diode is placed at ant. The kit's 2 kV diodes (diodevdd_2kv and diodevss_2kv) add about 30 fF each and conduct near 0.7 V below vss or 0.7 V above vdd. A matched 50 ohm port reaches 0.7 V of peak at about 7 dBm of available power, so a diode would clip the through path far below its rated 14.8 dBm (doc/datasheet.md).

## Bench

benches/esd.py is a command bench (`esd` in signoff/portis.toml) that drives a human-body-model pulse of 2 kV into ant, of both polarities, with vdd at 0 V and at 1.2 V. It simulates the whole macro (spice/portis.sp) with the core extracted, or from its schematic with `--schematic`. `make esd` runs `signoff sim signoff/portis.toml esd --corner typ,slow,fast`. The three corners take about 7 minutes with two at a time, and the target is not part of CI.

The network is 100 pF, 1.5 kohm and 2.5 uH in series into ant. Into a short it gives 1.28 A of peak, a rise of 3.2 ns (10% to 90%) and a decay of 150 ns from the peak to 1/e, all inside the waveform of ANSI/ESDA/JEDEC JS-001 (2 to 10 ns of rise, 130 to 170 ns of decay). The inductance is taken at the fast end of the rise window because the voltages that reach the devices grow with di/dt, through the line and stub inductance and through the high-pass of each DC block into its 5.2 kohm bleed. The bench measures the rise and the decay of the current into ant in every run and fails outside the standard's window.

No switch starts the pulse. With vdd at 0 V the capacitor is charged to the test voltage as an initial condition and the transient starts from it (uic), since the whole circuit rests at zero. A powered circuit cannot start from uic, because the PSP and r3_cmc devices take no initial condition on their internal nodes. With vdd at 1.2 V and no pulse at all, the start alone took sel to -0.42 V and put 1.6 V across the gate of the sel inverter's PMOS. The powered runs therefore start from their operating point, and the charge is a step of the test voltage in series with the uncharged capacitor, which is the same network. The step is a tanh edge of 2 ps at 20 ps, because a PWL step of 1 ps stopped the biased arm on 'timestep too small'. The bench fails when the peak or the rise of the current differs by more than 1% between the two forms.

The lines are set to metal=1, which puts the DC resistance of the TopMetal2 strips that would draw them in place of their 50 GHz loss: 0.25 ohm for the junction section and for each throw line, and 1.38 ohm for the stub. A 61 fF capacitor at ant stands for the pad at the macro's nominal cpad, tx and rx end in 50 ohm, and the control pins are held low through 1 kohm of rppd. With sel low and code 0 (read as full scale) the rx arm is biased and the tx arm is idle, so each run holds one arm of each kind. The powered runs hold vdd at 1.2 V at every corner.

Each run lasts 500 ns, about three decay times, with a step limit of 25 ps and one ngspice thread. At half the step limit no figure of the positive runs at typ moved by more than 0.3 mV, powered or not. The devices are found in the netlist that is simulated (benches/netlist.py), so the same bench serves the flat, renumbered extraction and the schematic.

| figure | definition |
|---|---|
| iant_peak_a, iant_rise_ns, iant_decay_ns | peak, 10-90% rise and decay to 1/e of the current into ant |
| istub_peak_a | peak current in the stub's inductor |
| vant_peak_v, vtx_peak_v, vrx_peak_v | peak voltage of each port, signed |
| vce_DEVICE_v | most positive collector-to-emitter voltage of each npn13G2 of both arms |
| veb_DEVICE_v | most positive emitter-to-base voltage (reverse Veb) of each npn13G2 |
| block_DEVICE_v | largest voltage across each DC block (cap_rfcmim), either sign |
| gate_DEVICE_v | largest of abs(Vg - Vs), abs(Vg - Vd) and abs(Vg - Vb) of each sg13_lv MOS of the steering stage and the core |

Every figure is printed for each run (pos_vdd0, pos_vdd12, neg_vdd0, neg_vdd12), with the worst of each device group (vce_max_v, veb_max_v, block_max_v, gate_max_v), and then as worst_NAME over the four runs. A line without a value names the run and, for the gate oxide, the device that set each worst figure.

## Limits

| device | limit | source |
|---|---|---|
| npn13G2 | BVceo 1.4 V minimum, 1.6 V target | SG13G2 process specification, NPN13G2_BVCEO |
| npn13G2 | BVebo 1.0 V minimum, 1.6 V target | SG13G2 process specification, NPN13G2_BVEBO |
| sg13_lv_nmos, sg13_lv_pmos | 1.6 V across the gate oxide | the kit's model cards (VGS_MAX, VGD_MAX and VGB_MAX of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp) |
| cap_rfcmim | BVMIM 15 V minimum | SG13G2 process specification |

The process specification states VGS up to 1.65 V at 125 C as the stress condition of its thin-oxide NMOS and PMOS tables, so the model cards' 1.6 V is the tighter of the two. The VBIC card of npn13G2 models only weak avalanche of a conducting device and no breakdown of an off device, so the bench shows the voltages that a device sees, not breakdown currents.

## Results

Extracted core, from `signoff sim signoff/portis.toml esd --corner typ,slow,fast`, the command of `make esd`. Each cell is the worst of the four runs at that corner. The run column names the run that set the figure at every corner.

| figure | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| peak Vce, npn13G2 | 1.4 V | 0.394 V | 0.437 V | 0.350 V | pos_vdd0 |
| peak reverse Veb, npn13G2 | 1.0 V | 0.062 V | 0.065 V | 0.059 V | neg_vdd0 |
| gate oxide, sg13_lv | 1.6 V | 1.202 V | 1.202 V | 1.202 V | neg_vdd12, a PMOS of the tx array |
| gate oxide, sg13_lv, vdd at 0 V | 1.6 V | 0.016 V | 0.018 V | 0.015 V | neg_vdd0 |
| DC block, cap_rfcmim | 15 V | 1.677 V | 1.677 V | 1.677 V | neg_vdd12 |

The pulse is the same at every corner and in every run, since the 1.5 kohm sets it.

| figure | value |
|---|---|
| current into ant, peak | 1.280 A |
| current into ant, rise (10% to 90%) | 3.24 ns |
| current into ant, decay to 1/e | 150.2 ns |
| stub current, peak | 1.213 A |
| ant, peak | 1.991 V |
| tx and rx, peak | 1.669 V |

Every device stays inside its limit at the three corners and in both polarities. The collectors keep 0.96 V to BVceo at slow, the worst corner, and the emitter-base junctions keep more than 0.9 V to BVebo. The gate oxide keeps 0.40 V to its limit. Of its 1.202 V the supply accounts for 1.2 V, and without the supply the pulse puts no more than 18 mV across any gate. The schematic core at typ (`signoff sim signoff/portis.toml esd --corner typ --schematic`) gives 0.397 V of Vce, 0.067 V of reverse Veb and 1.202 V across the gate oxide.

The collectors see the throw's edge through the high-pass of each DC block into its bleed, and a positive pulse sets their Vce. A negative pulse lifts the emitter above the base by no more than 65 mV. The throws' voltage is the stub's current times its resistance, plus the inductive part while the current rises, so a drawn stub or vias to vss with more resistance than the strip assumed here would raise the throws and the collectors with them. The stub's resistance is then the lever, traded against its loss at 50 GHz (doc/rf.md, ESD stub).

The kit states only lifetime DC current densities for its metals (16 mA/um for TopMetal2) and no pulse rating, so the stub's 1.21 A for about 150 ns in 7 um of TopMetal2 is not judged here. The lines are ideal lumped elements with the DC resistance of their assumed strips, since the kit has no line model and the lines are not drawn.
