Behavioural model
=================

The model converts a batch of differential input voltages with the same charge equations as the integrator, one half-circuit at a time, and decides on the difference of the two OTA outputs. Every conversion of the batch runs at once as a numpy vector, so a 4096-point tone takes well under a second. It lives in ``model/`` and needs only numpy.

Conversion
----------

On each half, C1 (C3) samples VREFP (VREFM) and C2 (C4) samples its input pin, each with its own kT/C. The state of a half is the charge on its summing node, which holds CINT, the node parasitic CSUM and, while it integrates, one unit capacitor. An integration moves the unit's level onto the node through an OTA whose input sits at the residual offset plus its own noise, less the output over the DC gain A. The exact charge balance gives the gain error and the leak of the earlier contents (a fraction (CINT + (CINT + CSUM)/A) / (CINT + (CINT + CSUM + CU)/A) is kept at every integration). The charge that has not settled by the strobe stays on the unit and is lost.

Bit 1 integrates C2 and C4 with a fixed sign. Each of bits 2 to 10 resets C2 (kT/C), shares C1 with it so that both take the share ratio times C1's level (with 1 - ratio of the reset noise and the loop's own kT/C), and integrates C2 with the sign of the previous decision. A negative step crosses C2 to the other half's summing node. The comparator decides on the difference of the two hold outputs plus the OTA's strobe noise, the comparator's offset and its noise. The first decision is DOUT[9] and the code is offset binary.

Because the residual offset sits at the summing nodes, it enters once at release and once at every integration. The first decision carries it twice and the last eleven times (with CSUM = 0), so code 512 narrows by nine times the offset, which appears as DNL at midscale.

Parameters
----------

The parameter file is a JSON object that holds exactly the keys below, each a number within its range. A missing, unknown, non-numeric or out-of-range key stops the model with a message that names it.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Range
     - Meaning
   * - temperature_k
     - K
     - 150 to 500
     - temperature of every kT/C
   * - vref_span_v
     - V
     - 0.05 to 2
     - VREFP - VREFM (0.52), which sets the LSB to 2 span / 1024
   * - c_unit_f
     - F
     - 1e-15 to 1e-9
     - each of C1 to C4
   * - c_int_f
     - F
     - 1e-15 to 1e-9
     - CINTP and CINTM
   * - c_sum_f
     - F
     - 0 to 1e-9
     - parasitic of each summing node
   * - ota_gain
     - V/V
     - 10 to 1e12
     - loaded DC gain
   * - settling_error
     - 1
     - 0 to 0.5
     - fraction of a DAC step (bits 2 to 10) still missing at the strobe
   * - share_ratio_p, share_ratio_m
     - 1
     - 0.4 to 0.6
     - C1's (C3's) level after a share over its level before, ideally 0.5
   * - residual_offset_v
     - V
     - -0.1 to 0.1
     - differential offset at the summing nodes after autozero; the block decks take it from the transfer deck, which converts after the first autozero after power-down, so it is not the settled residual of the averaged autozero
   * - comparator_offset_v
     - V
     - -0.2 to 0.2
     - differential offset at the integrator output
   * - comparator_noise_v
     - V rms
     - 0 to 0.05
     - comparator noise at the integrator output, drawn at every decision
   * - ota_noise_integration_v
     - V rms
     - 0 to 0.05
     - OTA share over the ten integrations, input-referred, spread evenly over them
   * - ota_noise_strobe_v
     - V rms
     - 0 to 0.05
     - OTA output noise at a strobe, input-referred, drawn at every decision
   * - autozero_noise_v
     - V rms
     - 0 to 0.05
     - autozero share, input-referred at the last decision, drawn once a conversion

The input integrates for two clocks, more than twice as long as a step, so its settling error is taken as the square of settling_error. The noise shares are those of the noise bench. Their OTA part is drawn as white noise, so the model does not follow the correlation of flicker across the integrations, which the bench's weighting already contains. The release and integration-switch kT/C of the bench are not in the model.

Running the model
-----------------

You run the model from the project root with a parameter file and a seed::

   python3 model/run.py --params FILE --seed N --dc -0.49,0,0.49
   python3 model/run.py --params FILE --seed N --tone --ramp

The figures are printed as ``name = value`` lines and progress goes to standard error. Any error gives a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Option
     - Figures
     - Method
   * - ``--dc``
     - code_1, code_2 and so on
     - one conversion of each voltage
   * - ``--tone``
     - sndr_db, enob, sfdr_db
     - 4096 conversions of 2039 cycles at -0.1 dBFS of 0.5 V (248.9 kHz at 500 kS/s), no window, every bin except DC and the tone counted as noise and distortion, ENOB = (SNDR - 1.76 dB) / 6.02 dB
   * - ``--ramp``
     - dnl_max_lsb, inl_max_lsb
     - code density of a ramp from 544 LSB below to 544 LSB above midscale with 64 hits a code, end-point INL, the largest magnitude of each

Both end codes must be hit, or the ramp stops with an error. From another script you can call ``sar_model.convert(params, inputs, seed, noise=True)``, which takes a parameter dict (``sar_model.load_params`` reads a file) and returns one code per input. ``noise=False`` turns every random draw off. ``run.tone`` and ``run.ramp`` return the figures of the two records.

Share ratio and DNL
-------------------

With share ratios rp and rm, bit k (2 to 10) steps by span/2 (rp^(k-1) + rm^(k-1)). Code 512 runs from the bit-1 threshold at zero to the bit-10 threshold of code 1000000000, which lies at the bit-2 step less the steps of bits 3 to 10. The end transitions lie at plus and minus the sum of all steps, 1022 codes apart, so

   DNL(512) = (s2 - s3 - ... - s10) / (2 (s2 + ... + s10) / 1022) - 1

and code 511 has the same width. Near a ratio of 0.5 on both halves this is about -1006 LSB per unit of ratio, or -0.5 LSB for a ratio of 0.5005. A ratio above one half narrows the midscale codes, because the bit-2 step grows faster than the sum of the later ones. The tests check this against the model's ramp for ratios on either side of one half and for a ratio error on one half alone.
