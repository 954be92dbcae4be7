# Arrimap datasheet

Arrimap is an 8-bit, 100 MS/s segmented current-steering transmit DAC on SKY130 1.8 V devices. Four
thermometer MSBs switch 15 unary cells of 16 LSB and four binary LSBs switch cells of 8, 4, 2 and 1
LSB, into 50 Ω per side returned to VDDA (2 mA full scale, 100 mV per side). Its linearity near
Nyquist is corrected by dynamic-mismatch mapping (Tang et al., "A 14 bit 200 MS/s DAC With SFDR >
78 dBc, IM3 < -83 dBc and NSD < -163 dBm/Hz Across the Whole Nyquist Band Enabled by Dynamic-Mismatch
Mapping", section III). An on-chip sensor measures each unary cell against a sixteenth, reference cell
as I and Q vectors at 25 MHz and 50 MHz, and the logic reorders the switching sequence so that the
errors of consecutive cells cancel. No figure is trimmed, and the mapping is the only correction.

Every figure below names its source: the model, a schematic, or the extracted layout of the array.
Transistor figures are on the extracted array with every other block on its schematic, with junction
areas and estimated wire loads, except those of the TIA and comparator testbenches, which hold no
array.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.71 | 1.80 | 1.89 | V |
| Temperature | -20 | 27 | 85 | °C |
| IREF, sunk from the bench | | 62.75 | | µA |
| Load, each output to VDDA | | 50 | | Ω |
| CLK | | 100 | | MHz |
| Logic clock, CLK delayed by half a period | | 5 | | ns |
| LO, 4 phases of 25% each (bench) | | 25 or 50 | | MHz |
| lo_sync, from the LO source | | 25 | | MHz |

The corners of every row are tt (1.80 V, 27 °C), ss_cold (1.71 V, -20 °C, resistors and capacitors
high) and ff_hot (1.89 V, 85 °C, both low).

### Clock and LO phases

The sensor rows and the 2fm record were measured with the phases below, which the sense testbenches
apply. Times are the starts of rising edges in ns within the 40 ns period of lo_sync, counted from
the CLK rising edge 3 ns before a rising edge of lo_sync. Every edge takes 100 ps, lo_sync is high
for half its period, and each LO phase falls as the next one rises.

| Signal | LO at 25 MHz (fm) | LO at 50 MHz (2fm) |
|---|---|---|
| CLK | 0, 10, 20, 30 | 0, 10, 20, 30 |
| Logic clock | 5, 15, 25, 35 | 5, 15, 25, 35 |
| lo_sync | 3 | 3 |
| LO180 | 5.4 | 2.9, 22.9 |
| LO270 | 15.4 | 7.9, 27.9 |
| LO0 | 25.4 | 12.9, 32.9 |
| LO90 | 35.4 | 17.9, 37.9 |
| Cell under test on, off (chop low) | 0.4, 20.4 | 0.4, 20.4 |

At fm, lo_sync rises 2.4 ns before LO180 and every LO edge comes about 5.4 ns after a CLK edge. At
2fm, lo_sync rises 0.1 ns after LO180 and the LO edges come 2.9 ns and 7.9 ns after a CLK edge. The
logic moves the drive of the cell under test on logic clock edges at a fixed count after lo_sync,
and the cell switches about 0.4 ns after the next CLK edge. At fm it turns on in the middle of the
LO90 window and off in the middle of the LO270 window, and at 2fm both of its edges fall in the
middle of an LO90 window. With chop low, a cell that switches later than the reference then raises
VQP - VQN at fm (row sensor_difference), and at 2fm a cell that turns on later raises the chopped Q
reading, half the difference of the readings with chop low and high (`doc/sense_2fm.txt`). The mixer
commutates the cell's current, so a drive a quarter of an LO period off these phases moves a skew to
the I outputs and half a period reverses its sign. No other phases were simulated.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | Analog and digital supplies; VDDD feeds latches, drivers, LO buffers and comparators |
| IREF | in | Reference current, 62.75 µA (8 LSB) |
| OUTP, OUTN | out | Current outputs |
| CLK | in | Latch clock. The cells take their data at its rising edge |
| LO0, LO90, LO180, LO270 | in | Mixer clocks of the sensor, in the phases of Clock and LO phases |
| VIP, VIN, VQP, VQN | out | TIA outputs, for observation |

The logic (`rtl/arrimap_logic.sv`) runs on its own clock, CLK delayed by half a period, so that its
outputs settle before the next CLK edge, and has a synchronous active-low reset. The flow's
constraints give its outputs 8 ns from that clock rather than 5 ns. Against 5 ns, the routed logic's
worst path (sensing state to the cell outputs) arrives about 2.6 ns late at the slow corner, so the
outputs do not settle in time there (`signoff/pending`, logic_output_budget).

| Signal | Direction | Description |
|---|---|---|
| code[7:0] | in | DAC code, registered |
| calibrate | in | Starts a calibration: 15 chopped readings at fm, the LO switched to 2fm through lo_sel, 15 at 2fm, the sort and the rank load |
| lo_sync | in | 25 MHz from the LO source, rising 3 ns after a CLK rising edge and locked to the LO as in Clock and LO phases |
| lo_sel | out | LO at 2fm while high; raised once before the 2fm readings and lowered once after them |
| cal_busy, cal_done, cal_error | out | Calibration status. On error (saturated count, no lo_sync, refused rank table) the DAC keeps natural order |
| start, cell_index[3:0], harmonic, chop | in | A single reading of one cell, for test |
| count_ip, count_in, count_qp, count_qn | out | The four counts of the last reading |

A calibration takes about 76,000 clocks (0.76 ms at 100 MHz).

## Specification

Every figure below is from the in-session clean-clone CI run of commit 1f642a2 (`bash .ci/run`,
2026-12-21), on the extracted array with every other block on its schematic where a testbench holds
the array. The table is written by `scripts/datasheet_table.py` from that run's values (`make
datasheet RUN=FOLDER`). Samples 1 and 2 are the kit's mismatch models with two fixed seeds. CI
leaves out the 5 MHz tone (row model_agreement) to stay inside its time limit (`make tone`); a run
at tt on commit 0118b77 read 60.96 dBc on transistors and 61.03 dBc in the model (0.075 dB).
mapped_sfdr is a stretch row without samples, which the mapping bench cannot serve without mismatch;
the sampled runs print it: 60.5 and 61.3 dBc at tt, 58.4 and 60.2 at ss_cold, 60.4 and 61.4 at
ff_hot (model). The three flow rows are not run in CI either. The flow (`make flow`) routes the
logic with 0.358 ns of setup slack at the slow corner, against 8 ns of output budget, 0.083 ns of
hold slack at the fast corner and no routing markers (`signoff sim` of the flow bench, commit
3ab02cf, and again on this logic on 2026-12-21). The power is the transistor power of the nyquist
run (supplies, loads, IREF and clock sources, 4.81 mW) plus the routed logic's power from OpenSTA
with the 40 MHz record's activity (1.77 mW), which `make flow` records in `doc/logic_power.txt`. The
tia testbench prints each phase margin twice, with LO0 held high (mixer conducting) and with every
LO low (mixer open), and both TIA rows give the lower of the two. For the differential loop that is
the open state of the CI run. For the common-mode loop it is the conducting state, whose figures are
those of the tia testbench in the design notes (TIA results,
`signoff sim signoff/arrimap.toml tia --corner C` on commit 8313383, whose TIA, mixer, bias and
testbench this revision keeps).

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| full_scale_current | 1.8 to 2.2 | mA | 1.997 | 1.996 | 1.999 | extracted array, other blocks schematic |
| ramp_settling | at most 0.5 | LSB | 0.01407 | 0.01816 | 0.02101 | extracted array, other blocks schematic |
| sensor_skew | 15 to 25 | ps | 20.34 | 22.41 | 17.97 | extracted array, other blocks schematic |
| sensor_difference | at least 3 | mV | 11.56 | 12.74 | 10.22 | extracted array, other blocks schematic |
| tia_phase_margin | at least 60 | deg | 77.5 | 82.74 | 71.65 | schematic, the array as 1 pF on each MEAS node |
| mapping_gain | at least 3 | dB | 5.759, 5.993 | 5, 5.541 | 5.135, 5.291 | model, with the extracted array's mismatch runs |
| power | at most 12 | mW | 6.573 |  |  | extracted array, other blocks schematic, and the routed logic in OpenSTA (make flow) |
| model_agreement | at most 3 | dB | not measured |  |  | extracted array and model |
| mapped_sfdr (stretch) | at least 55 | dBc | not measured |  |  | model, with the extracted array's mismatch runs |
| nyquist_sfdr | at least 55 | dBc | 56.5 |  |  | extracted array, other blocks schematic |
| ramp_inl | at most 0.5 | LSB | 0.03183 | 0.01866 | 0.0228 | extracted array, other blocks schematic |
| sensor_chain | at least 4 | counts | 10 | 12 | 8 | extracted array, other blocks schematic |
| tia_cm_phase_margin | at least 60 | deg | 73.7 | 79.6 | 65.1 | schematic, the array as 1 pF on each MEAS node |
| logic_bench | at most 0 | checks | 0 |  |  | RTL and model, Verilator |
| logic_reset | at most 0 | bits | 0 |  |  | RTL, Icarus |
| flow_setup_slack | at least 0 | ns | not measured |  |  | routed logic, OpenROAD |
| flow_hold_slack | at least 0 | ns | not measured |  |  | routed logic, OpenROAD |
| flow_violations | at most 0 | markers | not measured |  |  | routed logic, OpenROAD |
| model_agreement_40mhz | at most 3 | dB | 0.05475 |  |  | extracted array and model |
| sensor_model_skew | 15 to 25 | ps | 20.18 | 22.02 | 18.35 | model, with the chain run |
| sensor_model_amplitude | 0.8 to 1.2 | % | 0.9545 | 1.101 | 0.8811 | model, with the chain run |
| rtl_unit_benches | at most 0 | checks | 0 |  |  | RTL, Icarus |
| ramp_window | at least 440 | mV | 535 | 455.2 | 626.3 | extracted array, other blocks schematic |
| window_below_vcm | at least 192 | mV | 217.5 | 237 | 196.2 | schematic |
| window_above_vcm | at least 192 | mV | 319.2 | 219.1 | 432.7 | schematic |
| comparator_kick | at most 0.5 | mV | 0.1756 | 0.1991 | 0.0668 | schematic |
| array_sigma_amp | at least 0.75 | % | 1.424, 1.33 | 1.532, 1.436 | 1.3, 1.204 | extracted array with the kit's mismatch models |
| array_sigma_t | at most 6.7 | ps | 4.181, 3.788 | 5.038, 4.337 | 3.772, 3.291 | extracted array with the kit's mismatch models |
| sensor_window_room | at least 1.65 | % | 2.547, 2.433 | 2.231, 2.11 | 2.821, 2.963 | extracted array and sensor with the kit's mismatch models |

The 40 MHz spectrum of the whole DAC reads 56.5 dBc at tt with no mismatch. Over 200 dice of the model
with the extracted array's sigmas, natural order gives a median of 53.4 to 56.2 dBc and dynamic-mismatch
mapping 58.4 to 61.4 dBc. Static-mismatch mapping gains as much here, because at 3 to 5 ps of timing
spread a cell's timing error at 40 MHz is about 0.1% against 1.2% to 1.5% of amplitude error.

## Curves

The curves are drawn by `make datasheet` from the same run: the model's curves from the mapping
bench's parameters of tt, sample 1, and the transistor curves from the ramp and sense runs at tt.

![40 MHz spectrum of one die in natural order and with dynamic-mismatch mapping, model](datasheet_spectrum.png)

![SFDR at 39.9 MHz over 200 dice in three orders, model](datasheet_sfdr_dice.png)

![Mid-scale carry at tt, extracted array](datasheet_carry.png)

![INL and DNL at tt, extracted array](datasheet_linearity.png)

![Sensor transfer, model lines and transistor points at +20 ps](datasheet_sensor.png)

![Layout of the drawn array](arrimap_array_layout.png)
