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

Every figure below comes from the schematic (transistor level with estimated wire loads) and names the run that made it. Rows that are not met, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

The table gives the worst corner of each row from one whole run of `signoff run signoff/adc.toml -j 6` on commit bd5ddab (2026-12-24, SIGNOFF OPEN with 12 of 22 rows met); the clean-clone runs of `.ci/run` on the later commits a99f013 and after gave the same figures. Each figure is from the schematic (transistor level with estimated wire loads), and the bench and corner that made it are named beside it. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, ss devices, wcs passives) and ff_hot (1.32 V, 105 C, ff devices, bcs passives).

| Row | Specification | Result | Bench, corner |
|---|---|---|---|
| Linearity at typical | at most 1.5 LSB | 0.667 LSB | adc_dc, tt |
| Linearity at every corner | at most 3 LSB | 0.81 LSB | adc_dc, ff_hot |
| Raw gain error | reported | 0.35 % (tt), 0.56 % (ff_hot) | adc_dc |
| Raw offset | reported | 0 LSB | adc_dc, every corner |
| First code after wake-up against settled, with a 3 mV OTA offset | at most 2 LSB | 1 LSB (0 at ss_cold) | adc_wake, tt and ff_hot |
| Wake-up to the first valid code | at most 5 us | 4.26 us | adc_wake, every corner |
| Analog power at 500 kS/s | at most 700 uW | 445 uW | adc_wake, tt |
| Analog current in power-down | at most 5 uA | 3.26 uA | adc_pd, ff_hot |
| OTA DC gain, loaded | at least 66 dB | 77.1 dB | ota_loop, ff_hot |
| Differential phase margin | at least 55 deg | 63.2 deg | ota_loop, ff_hot |
| CMFB phase margin | at least 55 deg | 60.5 deg | ota_loop, ff_hot |
| OTA offset after autozero, 3 sigma of 30 | within 0.5 mV | -0.093 to +0.081 mV | ota_offset, tt, 30 samples |
| OTA offset before autozero, 3 sigma of 30 | reported | 2.64 mV | ota_offset, tt, 30 samples |
| Noise, kT/C and comparator, at 105 C | at most 300 uV | **615 uV, not met** | noise, ff_hot |
| Comparator noise at 105 C | at most 200 uV | 104.7 uV | noise, ff_hot |
| Bias start-up to 1 % | at most 1.5 us | 0.55 us | bias_start, ss_cold |
| Whole-ADC offset after autozero, 3 sigma of 10 (stretch) | within 12 LSB | -5.1 to +5.7 LSB | adc_offset, tt, 10 samples |
| Model SNDR, model agreement, logic bench, flow | see the specification | not built yet | |

The noise figures are estimates from .noise, because ngspice has no periodic noise analysis. The noise row is missed at every corner (502 to 615 uV). The OTA's own noise at each integration, its output noise at each strobe and the autozero residual dominate, because its Miller capacitor is 1.09 pF where the noise budget assumed 5 pF.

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

PD is the only reset. Hold PD high while the supplies rise, and release it only after the supplies and CLK are stable. After the release the sequencer waits 24 clocks, during which the first autozero writes the storage capacitors, and then converts continuously. The first code marked valid arrives about 4.2 us after the release.

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and Icarus co-simulation, xschem, Icarus Verilog, GNU make and Python 3. The IHP SG13G2 kit must be under `$PDK_ROOT`. Only a run of `signoff` that ends in `SIGNOFF PASS` is signed off.

Convert the ten DC inputs of the linearity bench at the typical corner and print their codes (695 CPU seconds for `adc_dc` at tt in the whole run named above):

```
make demo
```

Run the tests and the whole sign-off, as CI does (`.ci/run` calls this command):

```
make check
```

Both commands first install numpy, scipy, matplotlib and pytest into `.venv`. The whole of `.ci/run` took about 14 minutes on 8 cores on a clean clone of this project on 2026-12-24.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf blocks |
| `netlist/` | `adc_analog.spice`, the hand-written level that connects the blocks |
| `rtl/` | the SAR sequencer in SystemVerilog |
| `benches/` | ngspice decks and the whole-ADC bench scripts |
| `tools/` | netlisting and the measurement code of the benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and of the switch bench; `tests/faults/` holds the planted fault that the sign-off applies to a copy |
| `doc/` | design review, design notes and datasheet |
