# boxwood-sar

boxwood-sar is a 10-bit, 500 kS/s successive-approximation ADC for an industrial sensor channel, delivered as a hard macro on IHP SG13G2 with sg13_lv devices. Its DAC is a fully differential switched-capacitor integrator: four equal 5 pF cap_cmim units halve the references by charge sharing, and the OTA integrates each step onto a 5 pF capacitor, so there is no binary-weighted array. The OTA is autozeroed at every sample through an auxiliary pair, with the correction averaged over many conversions. A conversion takes 24 clocks of the 12 MHz clock.

```
          VREFP VINP VCM VREFM VINM                      CLK  PD
             |    |   |    |    |                          |   |
        +----v----v---v----v----v-----+   S_*      +-------v---v------+
        |  integrator                 |<-----------|  phasegen        |<--- EN_* ---+
        |  C1..C4, CINT, CA, CS       |            |  kit stdcells    |             |
        |  sw_boot switches, dummies  |            +------^-----------+     +-------+-------+
        |  ota + cmfb                 |                   | DEC              |  sar_logic    |
        +----+-----------------^------+            +------+-----+          |  (RTL)        |--> DOUT[9:0]
             | OUTP, OUTM      | IBP, IBN, VCMI    | comparator |--- DEC -->|               |--> VALID
             +-----------------|------------------>+------------+          +---------------+--> READY
                        +------+------+
                        |    bias     |<--- PD
                        +-------------+
```

## Results

The figures below come from the clean-clone CI run of commit de73e57 (`.ci/run`, 2026-12-27 04:16 to 05:28 UTC). That run makes `signoff run signoff/adc.toml`, in which every whole-ADC bench simulates the extracted core and the extracted comparator filter and which ended in SIGNOFF OPEN, and `signoff run signoff/integrator.toml`, which ended in SIGNOFF PASS. Later commits change only documents and comments. A row that names another run comes from that run. Each CI run prints every figure again, and `build/signoff/*/spec/table.md` keeps them. Rows that are not met and parts that are not built yet are listed in `signoff/pending`. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, ss devices, wcs passives) and ff_hot (1.32 V, 105 C, ff devices, bcs passives).

| Row | Specification | Result | Source, configuration, bench and corner |
|---|---|---|---|
| Linearity at typical, first conversions after PD is released | at most 1.5 LSB | 0.774 LSB | extracted core and filter, adc, adc_dc, tt |
| Linearity at every corner, first conversions after PD is released | at most 3 LSB | 0.583 to 1.036 LSB (0.774 at tt) | extracted core and filter, adc, adc_dc, worst at ff_hot |
| Raw gain error, first conversions after PD is released | reported | -0.86 to +0.06 % | extracted core and filter, adc, adc_dc, tt, ss_cold and ff_hot |
| Noise, kT/C and comparator, at 105 C | at most 300 uV | 273.2 uV at tt, 258.4 at ss_cold, 291.0 at ff_hot | schematic of the OTA, CMFB, bias and comparator with the extracted filter, adc, noise (the bench holds no integrator) |
| Comparator noise at 105 C | at most 200 uV | 47.1 to 64.5 uV, worst at ff_hot | as above, adc, noise |
| Averaging fraction of the autozero (project row) | at most 1/16 | 0.041 to 0.043, worst at ff_hot | as above, adc, noise |
| OTA DC gain, loaded | at least 66 dB | 79.2 to 81.6 dB, worst at ff_hot | extracted core and filter, adc, ota_loop, tt, ss_cold and ff_hot |
| Differential phase margin | at least 55 deg | 78.1 to 78.6 deg, worst at tt | extracted core and filter, adc, ota_loop, tt, ss_cold and ff_hot |
| CMFB phase margin | at least 55 deg | 57.5 to 62.3 deg, worst at ff_hot | extracted core and filter, adc, ota_loop, tt, ss_cold and ff_hot |
| Differential phase margin of the drawn core | at least 55 deg | 75.8 to 78.0 deg, worst at tt | extracted core and filter, fed with the bias cell's currents from ideal sources 15 % below and above, integrator, ota_loop, tt, ss_cold and ff_hot |
| Halving ratio of C1 and C2 (project row, stretch) | 0.1 % target | 0.077 % at tt, 0.163 % at ss_cold, 0.086 % at ff_hot | extracted core and filter with the bias cell as schematic, integrator, halving |
| Analog power at 500 kS/s | at most 700 uW | 660.7 uW | extracted core and filter, adc, adc_wake, tt |
| Analog current in power-down | at most 5 uA | 1.82 uA | extracted core and filter, adc, adc_pd, ff_hot |
| First code after wake-up against the settled code | at most 2 LSB | **3 to 7 LSB, not met** after three recorded attempts (5 at tt, 7 at ss_cold, 3 at ff_hot) | extracted core and filter, adc, adc_wake, worst at ss_cold |
| Wake-up to the first valid code | at most 5 us | 4.26 us at every corner | extracted core and filter, adc, adc_wake, tt, ss_cold and ff_hot |
| OTA offset after the wake-up autozero and three averaging cycles, 3 sigma of 30 | within 0.5 mV | -0.111 to -0.046 mV (samples from -0.096 to -0.049 mV) | extracted core and filter, adc, ota_offset, tt, 30 samples |
| Whole-ADC offset in the first conversion after PD is released (stretch) | within 12 LSB | -6.8 to +5.4 LSB (samples from -3.5 to +2.5 LSB) | extracted core and filter, adc, adc_offset, tt, 10 samples |
| Bias start-up to 1 % | at most 1.5 us | 0.44 to 0.63 us, worst at ss_cold | schematic, adc, bias_start, tt, ss_cold and ff_hot |
| Model SNDR, full-scale tone near Nyquist, ss_cold, residual offset of the first autozero after power-down | at least 56 dB (58 dB stretch) | 57.72 to 59.26 dB over ten mismatch samples (ENOB 9.296 to 9.552, SFDR 73.55 to 83.70 dB); the 58 dB stretch target is missed in sample 6 | model, its parameters from the block decks on the extracted core of each sample, adc, model, ss_cold, 10 samples |
| Model codes against the transistors' on the eight DC points | at most 1.5 LSB | **2 LSB at ff_hot, not met** after three recorded attempts; 1 LSB at tt and ss_cold | model against adc_dc on the extracted core, adc, adc_dc, tt, ss_cold and ff_hot |
| Failures of the sequencer's testbench, and unknown outputs in its reset test | 0 and 0 | 0 of 109 codes and every timing check, and 0 in 630 checks | RTL in Icarus, `make logic`, 2026-12-25 |
| Routing violations, and setup and hold slack at 5 % derate | 0, and at least 0 ns | 0 violations, setup 19.820 ns (slow) and 20.350 ns (fast), hold 0.373 ns (slow) and 0.097 ns (fast) | routed sequencer, `make flow`, 2026-12-25 |

The noise figures are estimates from .noise, because ngspice has no periodic noise analysis. The design notes record the three attempts that took the noise estimate from 615 to 293 uV at ff_hot, and what they cost. The whole-ADC offset is set by the untrimmed comparator.

The linearity, raw gain and whole-ADC offset rows hold for the first conversions after PD is released: adc_dc converts its eight inputs in the first eight conversions after the release, and adc_offset converts zero in the first, before the averaged autozero has settled. With the thresholds of the OTA's input pair set 3 mV apart, adc_wake finds the settled code 3 to 7 LSB from the first code after the release (the wake-up row), so the offset in continuous conversion can differ from these figures by an amount of that order. No bench of the project measures offset, gain or INL in that settled state.

## Pins

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | analog supply (1.08 to 1.32 V) and ground |
| DVDD, DVSS | supply | logic, phase generator and switch drivers (1.08 to 1.32 V) |
| VINP, VINM | input | differential input, 1.0 Vpp full scale, common mode VCM plus or minus 50 mV |
| VREFP, VREFM | input | VCM + 0.26 V and VCM - 0.26 V, symmetric about VCM within 10 mV |
| VCM | input | 0.6 V |
| CLK | input | 12 MHz |
| PD | input | power-down, active high, asserted asynchronously and released synchronously |
| DOUT[9:0] | output | offset-binary code |
| VALID | output | one-clock strobe at every load of DOUT |
| READY | output | high from the first valid code after PD is released |

PD is the only reset. Hold PD high while the supplies rise, and release it only after the supplies and CLK are stable. After the release the sequencer waits 24 clocks, during which the first autozero writes the storage capacitors, and then converts continuously. The first code marked valid arrives at the 52nd rising clock edge after PD falls, 4.25 to 4.33 us after the release.

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and Icarus co-simulation, xschem, Magic, KLayout's Python module (named by `$PYTHON_EXE`), Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (with `read_slang`), GNU make and Python 3. The IHP SG13G2 kit must be under `$PDK_ROOT`. Only a run of `signoff` that ends in `SIGNOFF PASS` is signed off.

Convert four DC inputs at the typical corner and print each code as the simulation reaches it (two cores). It simulates the extracted core, as the sign-off does, which takes about twice the 4 minutes that the schematic took:

```
make demo
```

The demo exits non-zero only if a simulation fails, and it is not a sign-off.

Run the tests, the project's layout rule script and the sign-off of both configurations, as CI does (`.ci/run` calls this command):

```
make check
```

Both commands first install numpy, scipy, matplotlib and pytest into `.venv`, draw the integrator core and the comparator filter into `build/gds/`, and make the core's loop deck in `build/benches/`. Runs outside CI: `make crossings` (each block's shortest bench at the crossings of the specification's ranges), `make r3`, `make r10` and `make r11` (the design review's runs), and `make sw_boot`. `make logic` runs the sequencer's Icarus testbench and reset test alone, which takes about a second. `make flow` takes the sequencer through the kit's stock OpenROAD flow into `build/flow` in about a minute and a half on two cores, and `make logic_delay` runs adc_dc at tt with the sequencer's outputs delayed by the routed block's shortest and longest clock-to-output times. `python3 model/run.py --params FILE --seed N --tone --ramp` runs the behavioural model alone on a parameter file, such as the `model_parameters.json` that the model bench writes into each run folder. `make timing_plot` draws the conversion waveform of the datasheet, and `python3 tools/datasheet_plots.py build/signoff/adc` draws its other plots from a sign-off run.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf blocks |
| `netlist/` | `adc_analog.spice`, the hand-written level that connects the blocks |
| `rtl/` | the SAR sequencer in SystemVerilog |
| `model/` | the behavioural model of the conversion in Python |
| `flow/` | the OpenROAD flow settings and constraints of the sequencer |
| `benches/` | ngspice decks and the whole-ADC bench scripts |
| `tools/` | netlisting and the measurement code of the benches |
| `signoff/` | the sign-off configurations of the whole ADC and of the drawn integrator core, the locked limits and the pending list |
| `layout/` | the Magic scripts that draw the integrator core and the comparator filter |
| `tests/` | tests of the measurement code, the layout rule script and the switch bench; `tests/logic/` holds the sequencer's testbench, its model of the analog part and its reset test; `tests/faults/` holds the planted faults that the sign-off applies to a copy |
| `doc/` | design review, design notes and datasheet |
