Real-number model of ANNOLA
===========================

The module ``annola`` in model/annola.sv describes the LNA at the complex envelope of the 2.44 GHz carrier, for system simulation of the receiver. It holds a complex gain, a complex third-order term and an input-referred noise for each of the two modes, and a mode state that settles after an edge of ``low_power``. The command bench takes every parameter from the transistors at one corner and writes them into a parameter file, and model/annola_tb.sv checks the model against them. The model is discrete in time and is not meant for synthesis.

Signal conventions
------------------

A real bandpass signal is written :math:`v(t) = \mathrm{Re}\{x(t)\, e^{j \omega_0 t}\}` with :math:`\omega_0 = 2\pi \cdot 2.44` GHz, and the ports carry the real and imaginary parts of the envelope in volts. The input envelope x is that of half the open-circuit source voltage, which is the voltage a matched 50 ohm input would see. A tone of envelope amplitude A therefore has the available power :math:`A^2 / (2 R_s)` with :math:`R_s` = 50 ohm, and input levels in dBm are this power against 1 mW. The output envelope y is that of the voltage at the mixer input node. Output powers are given as :math:`|y|^2 / (2 \cdot 50\ \Omega)` against 1 mW, the available-power equivalent of the output envelope into 50 ohm. Gain in dB is :math:`20 \log_{10} |y/x|` for a small tone, which is the gain of the ac bench.

Model
-----

At each rising edge of ``clock`` the model takes one input sample and gives

.. math::

   y = a_1 x + \tfrac{3}{4} a_3 |x|^2 x + a_1 n

where :math:`a_1` and :math:`a_3` are complex and n is the amplifier's own noise referred to the input. The source's noise is not modelled, since x is an ideal source. For one tone x = A the output is :math:`(a_1 + \tfrac{3}{4} a_3 A^2) A`, which is the form that measure/iip3.py fits to a single-tone sweep. That fit's fifth-order term is not part of the model. The single-tone intercept is

.. math::

   A_{IIP3} = \sqrt{\tfrac{4}{3} |a_1| / |a_3|}, \qquad
   \mathrm{IIP3} = 10 \log_{10} \frac{A_{IIP3}^2}{2 R_s \cdot 1\ \mathrm{mW}}\ \mathrm{dBm}

For two tones :math:`x = A (e^{-j \pi \Delta f t} + e^{+j \pi \Delta f t})` each fundamental is :math:`(a_1 + \tfrac{9}{4} a_3 A^2) A` and each third-order product is :math:`\tfrac{3}{4} a_3 A^3`, so the two-tone intercept approaches the same :math:`A_{IIP3}` at small A.

The output is assigned with a nonblocking assignment at the rising edge and holds until the next one. A sample at the edge uses the input and the pin as they are at that edge.

Ports
-----

+-----------+-----------+-------+-----------------------------------------------------------+
| Port      | Direction | Type  | Function                                                  |
+===========+===========+=======+===========================================================+
| clock     | input     | logic | sample clock, one envelope sample per rising edge         |
+-----------+-----------+-------+-----------------------------------------------------------+
| low_power | input     | logic | mode pin, 1 for low-power mode and 0 for normal mode      |
+-----------+-----------+-------+-----------------------------------------------------------+
| in_i      | input     | real  | real part of the input envelope x in volts                |
+-----------+-----------+-------+-----------------------------------------------------------+
| in_q      | input     | real  | imaginary part of the input envelope x in volts           |
+-----------+-----------+-------+-----------------------------------------------------------+
| out_i     | output    | real  | real part of the output envelope y in volts               |
+-----------+-----------+-------+-----------------------------------------------------------+
| out_q     | output    | real  | imaginary part of the output envelope y in volts          |
+-----------+-----------+-------+-----------------------------------------------------------+

Icarus Verilog 13 with ``-g2012`` carries real values on these ports directly.

Parameters
----------

The command bench writes one parameter file, annola_parameters.svh, for each corner. It holds the localparams below, and the testbench includes it and passes each value to the model. The last column says where the command bench takes each value from.

+--------------------------+--------+------------------------------------------------------------------+
| Parameter                | Unit   | Source                                                           |
+==========================+========+==================================================================+
| CORNER                   | string | the corner's name, printed by the testbench and not passed to    |
|                          |        | the model                                                        |
+--------------------------+--------+------------------------------------------------------------------+
| NORMAL_A1_RE,            | V/V    | the fifth-order fit by measure/iip3.py of a single-tone sweep of |
| NORMAL_A1_IM             |        | the transistors in normal mode, with the bias settling           |
|                          |        | extrapolated                                                     |
+--------------------------+--------+------------------------------------------------------------------+
| NORMAL_A3_RE,            | V/V^3  | the same fit in normal mode                                      |
| NORMAL_A3_IM             |        |                                                                  |
+--------------------------+--------+------------------------------------------------------------------+
| LOWPOWER_A1_RE,          | V/V    | the same fit of a sweep in low-power mode                        |
| LOWPOWER_A1_IM           |        |                                                                  |
+--------------------------+--------+------------------------------------------------------------------+
| LOWPOWER_A3_RE,          | V/V^3  | the same fit in low-power mode                                   |
| LOWPOWER_A3_IM           |        |                                                                  |
+--------------------------+--------+------------------------------------------------------------------+
| NORMAL_NOISE_FIGURE_DB   | dB     | .noise of the transistors at 2.44 GHz in normal mode             |
+--------------------------+--------+------------------------------------------------------------------+
| LOWPOWER_NOISE_FIGURE_DB | dB     | .noise of the transistors at 2.44 GHz in low-power mode          |
+--------------------------+--------+------------------------------------------------------------------+
| TAU_TO_LOWPOWER          | s      | time for the core current to cover 1 - 1/e of its step after the |
|                          |        | rising mode edge, from a transient of the transistors            |
+--------------------------+--------+------------------------------------------------------------------+
| TAU_TO_NORMAL            | s      | the same after the falling mode edge                             |
+--------------------------+--------+------------------------------------------------------------------+
| NOISE_SEED               | none   | a fixed integer                                                  |
+--------------------------+--------+------------------------------------------------------------------+

The model has two more parameters. SAMPLE_PERIOD is the time between rising edges of ``clock`` in seconds, and the testbench sets it to 6.25 ns, a sample rate of 160 MHz. NOISE_ON (bit, default 1) switches the noise on. The defaults of the other parameters make the model a noiseless linear buffer of unity gain.

tests/cases/annola_parameters.svh is a parameter file written by hand for running the testbench on its own. Its example values are close to the extracted circuit at tt, and any circuit figure quoted for the model should come from the command bench's files instead.

Noise
-----

The added noise at x has the one-sided power spectral density :math:`(F - 1) k T_0 R_s` in V^2/Hz, with F the noise factor of the mode, :math:`T_0` = 290 K and :math:`k` = 1.380649e-23 J/K. This is the source's available noise :math:`k T_0 R_s` at a matched input scaled by F - 1. The envelope of a real bandpass noise of one-sided density S over a bandwidth :math:`f_s` has :math:`E|x|^2 = 2 S f_s`, so with the sample rate :math:`f_s` = 1 / SAMPLE_PERIOD the model draws n as complex white Gaussian noise with

.. math::

   E|n|^2 = 2 (F - 1) k T_0 R_s f_s

Each of the two parts of n has the standard deviation :math:`\sigma = \sqrt{(F - 1) k T_0 R_s f_s}`. The model draws them by the Box-Muller method from two uniform numbers :math:`u = (r + 1) / 2^{32}` in (0, 1], where r is the value of ``$random(seed)`` read as an unsigned 32-bit number. Each instance keeps its own integer seed variable, which starts at NOISE_SEED and advances by two calls of ``$random`` on every sample while NOISE_ON is set. A run therefore repeats exactly for the same seed and the same sequence of samples. An instance with NOISE_ON at 0 draws nothing.

Mode settling
-------------

The model holds a mode state s, which is 0 in normal mode and 1 in low-power mode. At each rising edge it moves toward the value of ``low_power`` as a first-order step,

.. math::

   s \leftarrow s + (s_{target} - s)\,(1 - e^{-T_s / \tau})

where :math:`T_s` is SAMPLE_PERIOD and :math:`\tau` is TAU_TO_LOWPOWER when the pin is high and TAU_TO_NORMAL when it is low. At the first rising edge s takes the pin's value at once, so a run that starts in either mode starts settled. :math:`a_1`, :math:`a_3` and :math:`\sigma` are interpolated linearly in s between the values of the two modes.

The pin switches legs of the current mirror, and the core's bias current then settles as a first-order step after the edge, with a time constant that the command bench measures on the transistors for each edge. The RF behaviour follows the bias current within nanoseconds, far faster than this settling, so the envelope's gain moves with the state. The interpolation is exact in both settled modes. Between them it stands in for the dependence of the gain on the bias current, which is not linear in general. In the model the gain comes within 5 % of its final value :math:`\tau \ln(|\Delta a_1| / (0.05 |a_{1,final}|))` after the edge, to within one sample.

Failures
--------

The model ends the run with ``$fatal`` after printing a line ``MODEL FAIL: <reason>`` in each of these cases. vvp then exits with status 1.

+-------------------------------------------------------------+------------------------------------------+
| Condition                                                   | When it is checked                       |
+=============================================================+==========================================+
| a parameter is not finite, a time constant or SAMPLE_PERIOD | at time 0                                |
| is not positive, or a noise figure is negative              |                                          |
+-------------------------------------------------------------+------------------------------------------+
| ``low_power`` is X or Z                                     | whenever it changes and at every sample  |
+-------------------------------------------------------------+------------------------------------------+
| ``clock`` is X or Z                                         | whenever it changes                      |
+-------------------------------------------------------------+------------------------------------------+
| the time between rising edges differs from SAMPLE_PERIOD by | at every sample after the first          |
| more than 0.1 %                                             |                                          |
+-------------------------------------------------------------+------------------------------------------+
| an output sample is NaN or beyond 1e30 V in magnitude       | at every sample                          |
+-------------------------------------------------------------+------------------------------------------+

Testbench
---------

model/annola_tb.sv drives two instances of the model with the same parameters, one with NOISE_ON at 0 and one with it at 1, from one clock of 6.25 ns. Inputs change on the falling edge and outputs are read on the next falling edge. The testbench measures normal mode and then low-power mode, and in each mode sets the pin and waits 20 times the longer time constant before it measures.

+---------------+-------------------------------------------------------------+------------------------------------+
| Check         | Method                                                      | Limit                              |
+===============+=============================================================+====================================+
| gain          | a -40 dBm tone, x = A, on the noiseless instance, with the  | within 0.01 dB of                  |
|               | mean of y/A over 64 samples                                 | :math:`20 \log_{10}|a_1 +          |
|               |                                                             | \tfrac{3}{4} a_3 A^2|`             |
+---------------+-------------------------------------------------------------+------------------------------------+
| IIP3          | two tones 20 MHz apart, each 30 dB below the closed-form    | within 0.1 dB of the closed form   |
|               | intercept, on the noiseless instance, with a DFT over 64    | above                              |
|               | periods of 100 ns at :math:`\pm \Delta f/2` and             |                                    |
|               | :math:`\pm 3 \Delta f/2`. Each side gives                   |                                    |
|               | :math:`P_{in} + (P_{fund} - P_{IM3})/2` and the lower of    |                                    |
|               | the two is taken                                            |                                    |
+---------------+-------------------------------------------------------------+------------------------------------+
| noise figure  | x = 0 on the noisy instance for 65536 samples,              | within 0.1 dB of the parameter     |
|               | :math:`F = 1 + E|y|^2 / (|a_1|^2 \cdot 2 k T_0 R_s f_s)`    |                                    |
+---------------+-------------------------------------------------------------+------------------------------------+
| settling      | from settled normal mode, the pin is raised and later       | within one sample period, or 2 %   |
|               | lowered under a -40 dBm tone. The time runs from the pin    | where that is longer, of           |
|               | edge to the first sample after which y/A stays within 5 %   | :math:`\tau \ln(|\Delta a_1| /     |
|               | of the settled small-tone gain as a complex distance        | (0.05 |a_{1,final}|))`             |
+---------------+-------------------------------------------------------------+------------------------------------+

With 65536 samples the estimate of F - 1 has a relative standard deviation of 1/256, which is 0.01 dB of noise figure or less. The testbench prints these lines, each as ``name = number`` with four decimals.

+-------------------------------+----------------------------------------------------+
| Line                          | Meaning                                            |
+===============================+====================================================+
| normal_gain_db                | small-tone gain in normal mode, dB                 |
+-------------------------------+----------------------------------------------------+
| normal_phase_deg              | phase of the small-tone gain in normal mode, deg   |
+-------------------------------+----------------------------------------------------+
| normal_iip3_dbm               | two-tone IIP3 in normal mode, dBm                  |
+-------------------------------+----------------------------------------------------+
| normal_noise_figure_db        | noise figure in normal mode, dB                    |
+-------------------------------+----------------------------------------------------+
| lowpower_gain_db              | small-tone gain in low-power mode, dB              |
+-------------------------------+----------------------------------------------------+
| lowpower_phase_deg            | phase of the small-tone gain in low-power mode,    |
|                               | deg                                                |
+-------------------------------+----------------------------------------------------+
| lowpower_iip3_dbm             | two-tone IIP3 in low-power mode, dBm               |
+-------------------------------+----------------------------------------------------+
| lowpower_noise_figure_db      | noise figure in low-power mode, dB                 |
+-------------------------------+----------------------------------------------------+
| settle_to_lowpower_us         | settling time after the rising pin edge, us        |
+-------------------------------+----------------------------------------------------+
| settle_to_normal_us           | settling time after the falling pin edge, us       |
+-------------------------------+----------------------------------------------------+

A check that misses its limit prints ``MODEL FAIL: <check> is <value>, expected <value> within <limit>`` and the run goes on, so that every line is printed. At the end the testbench prints ``MODEL PASS`` as its last line and exits with status 0 only when every check has passed. Otherwise it prints the number of failed checks and calls ``$fatal``, and vvp exits with status 1. A failure found by the model ends the run at once, as described above. The first line names the corner, and no other line has the ``name = number`` form.

Two plusargs change a run.

+----------------------+--------------------------------------------------------------------------+
| Plusarg              | Effect                                                                   |
+======================+==========================================================================+
| +sweep=FILE          | writes the two-tone record against input level to FILE in CSV            |
+----------------------+--------------------------------------------------------------------------+
| +force_unknown_mode  | drives ``low_power`` to X after four samples, so that the model's own    |
|                      | check ends the run with a MODEL FAIL line and status 1                   |
+----------------------+--------------------------------------------------------------------------+

The sweep file is generated by the testbench and has the columns mode, input_dbm, fundamental_dbm and im3_dbm. The mode is ``normal`` or ``lowpower``. The per-tone input runs from -40 to 0 dBm in steps of 1 dB on the noiseless instance, with the DFT over 16 periods of 100 ns. The fundamental and the IM3 product are those of the side that gives the lower intercept, as output powers in the convention above. The sweep runs after all the checks, so the printed lines are the same with and without it.

Running
-------

The testbench is compiled against the folder that holds annola_parameters.svh and then run.

.. code-block:: sh

   iverilog -g2012 -I tests/cases -o build/model/annola_tb.vvp model/annola.sv model/annola_tb.sv
   vvp -n build/model/annola_tb.vvp +sweep=build/model/two_tone_sweep.csv

``make model`` runs these two steps on tests/cases/annola_parameters.svh into build/model/, and then the testbench on each wideband case, whose parameter file it names with a define instead of the include path:

.. code-block:: sh

   iverilog -g2012 -DPARAMETERS='"tests/cases/annola_wideband_0g915_parameters.svh"' \
       -o build/model/annola_wideband_0g915.vvp model/annola.sv model/annola_tb.sv
   vvp -n build/model/annola_wideband_0g915.vvp +sweep=build/model/annola_wideband_0g915_two_tone_sweep.csv

The cases are listed in the Makefile's MODEL_CASES, and the target fails when any case fails. A run takes a few seconds on one core. Icarus looks for an included file in the working directory before the ``-I`` folders, so an annola_parameters.svh left in the working directory would be read in place of the intended one; a case named with PARAMETERS does not have this hazard.

Wideband variant
----------------

The model serves annola_wideband unchanged, with a parameter set for each of two carriers, 0.915 GHz and 0.403 GHz. The envelope is then that of the chosen carrier, and every other convention above holds. The command bench benches/wideband/model.py (bench ``model`` of signoff/annola_wideband.toml) simulates the variant through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it runs on whatever netlist the configuration lists, extractions included. Its circuits are those of benches/wideband/ac.sp and benches/wideband/mode.sp, with the source turned into a sine for the tone runs. It uses the functions of benches/model.py for the runs, the settling, the fit, the parameter file and the model's testbench, and the same machine-wide pool of one slot per core for its ngspice runs.

At each corner it runs, in both modes:

- a single-tone sweep of 4, 7, 10, 13 and 16 mV at each carrier, on a fixed grid of 40 points a period at 0.915 GHz and 50 points a period at 0.403 GHz. The fundamental is taken over 10 ns windows (9 and 4 periods) that end at 30, 55 and 80 ns at 0.915 GHz, at 55, 80 and 105 ns in normal mode at 0.403 GHz and at 70, 100 and 130 ns in low-power mode at 0.403 GHz, and the first-order settling of the bias is extrapolated as in the 2.4 GHz bench. A mode and carrier whose sweep has no window of four amplitudes in the third-order region is swept again at half the amplitudes.
- .ac and .noise at each carrier, with the source at 290 K.
- the mode edges, with low_power rising at 0.2 us and falling at 1.2 us and the run ending at 2.2 us.

It writes 0g915/annola_parameters.svh and 0g403/annola_parameters.svh in its run folder, each with the fits of its carrier, the noise figures at that carrier and the two time constants, and runs the model's testbench on each. It prints per carrier and mode the transistors' .ac gain, the model's gain and IIP3, the fit's IIP3, slope, a3 phase, settling ratio and amplitude span, and the noise figure, with names ending in ``_0g915`` or ``_0g403``; and the two time constants, ``iip3_normal_dbm`` and ``iip3_lowpower_dbm`` (the model at 0.915 GHz), and ``gain_error_db``, the greatest difference over both carriers and modes between the model's gain and the transistors' .ac gain. The model's gain comes from the fit of the transient runs, not from the .ac run it is compared with. The bench exits with status 1 when a simulation, a fit or the model's testbench fails.

The rows iip3_normal (-10 dBm min) and model_gain (1.0 dB max) of signoff/annola_wideband.toml read these two figures at every corner. The step to low-power mode settles in about 3 ns, less than one sample of the model, because the mirror's kick capacitor delivers the bias network's charge at the edge.

tests/cases/annola_wideband_0g915_parameters.svh and tests/cases/annola_wideband_0g403_parameters.svh are parameter files written by hand near the schematic at tt, for the testbench alone.

``make two-tone-wideband`` checks the model against a two-tone run of the transistors in normal mode at tt. It runs the model bench at tt into build/two_tone_wideband/model and then scripts/two_tone_wideband.py, which applies two tones 15 MHz either side of 0.915 GHz and 13 MHz either side of 0.403 GHz at -46 to -31 dBm each, after 400 ns of settling and on 128 points a period of the carrier, and fits the intercept by the rule of scripts/two_tone.py. It writes doc/two_tone_wideband_levels.csv and doc/two_tone_wideband.csv, the latter with the model's intercept at the same corner and carrier beside the transistors' and a column that names which cells ran extracted. Every cell with a layout key in signoff/annola_wideband.toml runs from its extraction in build/extracted/. doc/two_tone_wideband.csv comes from ``PYTHONPATH=. python3 scripts/two_tone_wideband.py --jobs 6 --model-run build/signoff/annola_wideband`` in the checkout of the clean-clone CI run of commit 16c48bb, on all four blocks extracted and with the model's figures from that run's model bench at tt.

+-------------+--------------------+-----------------+-----------------+------------------------+
| Carrier     | Levels in the fit  | Two-tone IIP3   | Model IIP3      | Model less two-tone    |
+=============+====================+=================+=================+========================+
| 0.915 GHz   | -46 to -34 dBm     | -6.95 dBm       | -7.22 dBm       | -0.27 dB               |
+-------------+--------------------+-----------------+-----------------+------------------------+
| 0.403 GHz   | -46 to -37 dBm     | -3.60 dBm       | -4.30 dBm       | -0.70 dB               |
+-------------+--------------------+-----------------+-----------------+------------------------+

The model reads below the two-tone runs at both carriers, within the 1 dB that would need an explanation. At 0.403 GHz the products' slope rises above 3.3 from -34 dBm on, so terms above the third order, which the model leaves out, already count there.

