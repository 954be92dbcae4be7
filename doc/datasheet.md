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
areas and estimated wire loads.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.71 | 1.80 | 1.89 | V |
| Temperature | -20 | 27 | 85 | °C |
| IREF, sunk from the bench | | 62.75 | | µA |
| Load, each output to VDDA | | 50 | | Ω |
| CLK | | 100 | | MHz |
| LO, 4 phases of 25% each (bench) | | 25 or 50 | | MHz |

The corners of every row are tt (1.80 V, 27 °C), ss_cold (1.71 V, -20 °C, resistors and capacitors
high) and ff_hot (1.89 V, 85 °C, both low).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | Analog and digital supplies; VDDD feeds latches, drivers, LO buffers and comparators |
| IREF | in | Reference current, 62.75 µA (8 LSB) |
| OUTP, OUTN | out | Current outputs |
| CLK | in | Latch and logic clock |
| LO0, LO90, LO180, LO270 | in | Mixer clocks of the sensor |
| VIP, VIN, VQP, VQN | out | TIA outputs, for observation |

The logic (`rtl/arrimap_logic.sv`) runs on CLK with a synchronous active-low reset.

| Signal | Direction | Description |
|---|---|---|
| code[7:0] | in | DAC code, registered |
| calibrate | in | Starts a calibration: 15 chopped readings at fm, the LO switched to 2fm through lo_sel, 15 at 2fm, the sort and the rank load |
| lo_sync | in | 25 MHz from the LO source |
| lo_sel | out | LO at 2fm while high; raised once before the 2fm readings and lowered once after them |
| cal_busy, cal_done, cal_error | out | Calibration status. On error (saturated count, no lo_sync, refused rank table) the DAC keeps natural order |
| start, cell_index[3:0], harmonic, chop | in | A single reading of one cell, for test |
| count_ip, count_in, count_qp, count_qn | out | The four counts of the last reading |

A calibration takes about 76,000 clocks (0.76 ms at 100 MHz).

## Specification

SPEC_TABLE

## Curves

![40 MHz spectrum of one die in natural order and with dynamic-mismatch mapping](datasheet_spectrum.png)

![SFDR at 39.9 MHz over 200 dice](datasheet_sfdr_dice.png)

![Mid-scale carry](datasheet_carry.png)

![INL and DNL](datasheet_linearity.png)

![Sensor transfer](datasheet_sensor.png)

![Layout of the drawn array](arrimap_array_layout.png)
