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

RESULTS_TABLE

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

Convert the eight DC inputs of the linearity bench at the typical corner and print their codes:

```
make demo
```

Run the tests and the whole sign-off, as CI does (it installs the Python packages into `.venv` first):

```
bash .ci/run
```

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf blocks |
| `netlist/` | `adc_analog.spice`, the hand-written level that connects the blocks |
| `rtl/` | the SAR sequencer in SystemVerilog |
| `benches/` | ngspice decks and the whole-ADC bench scripts |
| `tools/` | netlisting and the measurement code of the benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and of the switch bench |
| `doc/` | design review, design notes and datasheet |
