# Charge pump

The charge pump (spice/pump.spice) is a current-steering pump with cascoded sources. A PMOS source of 40 µA and an NMOS sink of 40 µA run all the time, and each is steered by a differential switch pair either to V_CP or to a dump node. The dump node is held at V_REF by the pump's own unity-gain buffer, so in lock both ends of every switch sit at V_REF and no pump current reaches the V_REF net. With UP and DN both low, both currents go to the dump node, which is the pump-off state used in CAL and with PUMP_EN low. Every figure below is from the schematic with junction areas and estimated wire loads.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.8 V rail |
| VSS | supply | ground |
| UP, UPB | input, logic | UP high steers the source into VCP, UPB is its complement |
| DN, DNB | input, logic | DN high steers the sink onto VCP, DNB is its complement |
| IREF | input, current | 10 µA sourced by the bias block, sets I_CP = 4 × IREF |
| IBUF | input, current | 10 µA sourced by the bias block, biases the cascodes and the dump buffer |
| VREF | input | V_REF, drives one MOS gate only |
| VCP | output | pump output, held at V_REF by the op-amp in lock |

## Current sources

IREF enters a cascoded diode (nfet_01v8, W/L = 8/1, with a 4/0.5 cascode whose gate is the common NMOS cascode bias). The reference unit therefore works at the same drain voltage as the four sink units and their 16/0.5 cascode, which keeps the ratio at 4.0 at every corner. A plain diode was tried first and lost 9 % of the current, because its drain sat at 0.67 V while the sinks sat near 0.14 V.

A fifth NMOS unit copies 10 µA into a wide-swing PMOS mirror of pfet_01v8 units (W/L = 20/1) with an lvt cascode (40/0.35 for the source, 10/0.35 for the input). The main PMOS devices use the standard threshold on purpose. Their V_SG of 1.0 to 1.2 V leaves the input cascode at least 0.6 V of drain voltage, whereas lvt main devices left it 0.11 V at ff, 1.89 V and 105 °C, and the UP current then ran 2.7 % above DN.

The cascode gates come from IBUF. A half unit draws 5 µA through a weak lvt PMOS diode (2/1) to make the PMOS cascode gate, and a copy of that PMOS drives a weak NMOS diode (0.7/2) for the NMOS cascode gate. The sinks sit at 0.15 to 0.23 V of V_DS and the sources at 0.23 to 0.34 V of V_SD over the corners and crossings, which leaves the cascode and switch enough headroom for V_CP from 0.6 to 1.2 V at 1.71 V.

The switches are lvt devices, PMOS 6/0.35 and NMOS 2/0.15. The PMOS pair needs the low threshold to conduct 40 µA at V_CP = 0.6 V, where its source is only about 1.0 V above ground.

## Dump buffer

The buffer is a two-stage Miller op-amp in unity feedback. The non-inverting input is an lvt NMOS (8/1) whose gate is VREF, so the buffer never draws DC current from the V_REF net. The tail carries 20 µA from two IBUF units, and the load is an lvt PMOS mirror of 4/0.5. The output is an lvt PMOS of 32/0.5 at the load's current density against eight IBUF sink units (80 µA), so the buffer can sink the full 40 µA with 40 µA to spare and can source without limit. Compensation is 0.5 pF of MIM with about 5 kΩ of res_high_po in series, and the dump node carries 2 pF of MIM to absorb pulse edges before the loop answers.

The supply current is about 160 µA at tt: 40 µA for the pump, 10 µA for the PMOS mirror, 10 µA for the cascode biases, 20 µA for the tail and 80 µA for the output stage.

## Testbench

The testbench is benches/chargepump.sp (bench `chargepump`). IREF, IBUF and V_REF come from the bias cell with EN high and FAST low, so V_REF has the bias block's real source impedance (two RC sections of several MΩ). UP, UPB, DN and DNB are driven from 50 Ω sources with 100 ps edges, and VCP is held by a DC source through 10 Ω. The currents are read from operating points, with VCP at V_REF, 0.6 V and 1.2 V. The pump's own VDD current is read with both switches off.

The DR2 case is a transient. From 50 ns, UP alone is pulsed 80 times at 40 MHz with 1.25 ns pulses (50 % width), which puts 5 % of I_CP on average into VCP and takes it from the dump node. From 2.1 µs, UP and DN are pulsed together for 250 ps, 20 times.

| Figure | Meaning |
|---|---|
| icp_up_ua, icp_dn_ua | current into (UP) and out of (DN) VCP at V_CP = V_REF |
| mismatch_pct | (UP - DN) / mean of the two, at V_CP = V_REF |
| icp_up_06_ua ... icp_dn_12_ua | the same at V_CP = 0.6 V and 1.2 V |
| i_off_na, i_off_06_na, i_off_12_na | current out of VCP with both switches off, at V_REF, 0.6 V and 1.2 V |
| i_vdd_ua | current from the pump's VDD pin, both off |
| iref_ua, ibuf_ua, v_iref | reference currents from the bias cell and the IREF node voltage |
| dump_offset_mv | dump node minus V_REF, both off |
| vref_move_mv | largest change of the V_REF net during both pulse trains |
| dump_move_mv | largest change of the dump node during the one-sided train |
| pulse_charge_fc | mean charge into VCP per 1.25 ns UP pulse |
| reset_charge_fc | net charge into VCP per cycle with UP and DN on together for 250 ps |

Every figure is from the schematic, made from the project's root by:

| Condition | Command |
|---|---|
| tt | `signoff sim signoff/pll.toml chargepump --corner tt` |
| ss_hot | `signoff sim signoff/pll.toml chargepump --corner ss_hot` |
| ff_cold | `signoff sim signoff/pll.toml chargepump --corner ff_cold` |
| ss, 1.71 V, -40 °C | `signoff sim signoff/pll.toml chargepump --corner ss_hot --at temp=-40` |
| ff, 1.71 V, 105 °C | `signoff sim signoff/pll.toml chargepump --corner ff_cold --at temp=105 --at vdd=1.71` |

| Figure | Target | tt | ss_hot | ff_cold | ss, -40 °C | ff, 105 °C, 1.71 V |
|---|---|---|---|---|---|---|
| icp_up_ua | 4 × IREF | 39.99 | 33.67 | 48.91 | 29.56 | 45.94 |
| icp_dn_ua | 4 × IREF | 40.19 | 33.77 | 49.34 | 29.92 | 46.04 |
| mismatch_pct | 2 at tt | -0.50 | -0.30 | -0.87 | -1.20 | -0.22 |
| icp_up_06_ua | within 5 % | 40.04 | 33.70 | 48.98 | 29.58 | 46.00 |
| icp_up_12_ua | within 5 % | 39.90 | 33.56 | 48.82 | 29.46 | 45.76 |
| icp_dn_06_ua | within 5 % | 40.15 | 33.75 | 49.24 | 29.88 | 46.01 |
| icp_dn_12_ua | within 5 % | 40.21 | 33.77 | 49.38 | 29.92 | 46.06 |
| largest compliance error (%) | 5 | 0.24 | 0.32 | 0.20 | 0.35 | 0.41 |
| i_off_na | 50 | 0.000001 | 0.0034 | 0.00000003 | 0.00000001 | 0.0034 |
| i_off_06_na, i_off_12_na (larger) | 50 | 0.0006 | 0.0040 | 0.0007 | 0.0007 | 0.0051 |
| i_vdd_ua | about 200 | 160.3 | 153.1 | 174.0 | 113.9 | 215.8 |
| iref_ua | 10 at tt | 10.02 | 8.43 | 12.26 | 7.42 | 11.50 |
| ibuf_ua | 10 | 9.94 | 10.07 | 10.11 | 7.01 | 14.32 |
| v_iref (V) | 0.4 to 1.2 | 0.672 | 0.638 | 0.703 | 0.708 | 0.627 |
| dump_offset_mv | | -0.19 | -0.17 | -0.20 | -0.36 | -0.11 |
| vref_move_mv | 1 | 0.021 | 0.014 | 0.030 | 0.013 | 0.029 |
| dump_move_mv | | 19.8 | 15.8 | 24.9 | 13.5 | 24.8 |
| pulse_charge_fc | I_CP × 1.25 ns | 49.2 | 41.5 | 60.6 | 36.8 | 56.7 |
| reset_charge_fc | | -0.69 | -0.61 | -0.71 | -0.60 | -0.73 |

The compliance error is the largest of the four 0.6 V and 1.2 V currents against the same side's current at V_REF, worked out from the printed figures. Each run takes about 20 s.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| I_CP 37.0 µA where 4 × IREF was 40.7 µA (tt) | plain IREF diode at 0.67 V of V_DS against sinks at 0.14 V | cascode in the reference branch at the sinks' density |
| sinks at 0.14 V and sources at 0.41 V of drain voltage | first weak diodes for the cascode gates | NMOS diode 0.7/2, PMOS diode 2/1 |
| mismatch 2.7 % at ff, 1.89 V, 105 °C | lvt PMOS mirror left its input cascode 0.11 V of V_SD, and DIBL set the source units 66 mV apart | standard-threshold main PMOS devices |
| a 40 µA step moved the dump node 48 mV, still 15 mV off 30 ns later (tt) | 10 µA tail slewing 1.25 pF of Miller capacitance and a 48 µm output gate | 20 µA tail, 0.5 pF with 5 kΩ, output at L = 0.5 µm, 2 pF on the dump node |
| transient stopped at 100 ns with a time step too small | ngspice's default maximum step against the 25 ns pulse train | maximum step of 200 ps |

The buffer's loop gain is 55 dB with 32 to 53 MHz of unity gain and 71 to 74° of phase margin at the three corners with both switches off. While it sinks 50 µA the margin falls to 53°. A one-sided step of 20 to 30 ns moves the dump node by 25 to 42 mV, and it returns to within 2 mV in 10 to 21 ns. These figures come from a copy of the cell with the buffer's feedback gate broken out for an open-loop AC analysis, and from step transients on the same copy, not from the project's testbench.

## Open points

I_CP follows IREF, which the bias block sets as (VDD - V_SG)/R_SET. It therefore spans 29.6 to 49.3 µA between the corners and crossings while the ratio to IREF stays within 4.0 ± 0.03. The loop must read I_CP per corner from this bench rather than take 40 µA.

UP and DN on together for 250 ps leave a net charge of -0.6 to -0.73 fC per cycle, about 17 ps of equivalent phase offset at 40 µA. Each switch turns on late and off early, by a different amount on each side. Alone, a 250 ps UP pulse delivers the charge of 231 ps and a DN pulse that of 246 ps (tt, transient on the same copy of the cell). The PFD's real UPB and DNB timing decides the final figure, so it should be taken from the loop run.

The supply current reaches 216 µA at ff, 105 °C, 1.71 V, where IBUF is 14.3 µA. It stays under 175 µA at the three locked corners.

Mismatch samples have not been run. The unit devices are long (L = 1 µm) for matching, but the mismatch figures above are systematic only.
