Crossings
=========

Each block's short benches, each drawn leaf's own bench, and the function and eye benches of the whole chain, are run at the two crossings of the specification's ranges that
no locked corner covers: fast transistors at 1.14 V and 85 C against wcs passives
(fast_hot_low), and slow transistors at 1.14 V and -40 C against bcs passives
(slow_cold_bcs). Every row of the sign-off configuration is judged there with its own limit.
The table is written by ``make crossings`` (samlux/crossings.py), from the runs below,
failures included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Limit
     - Figure
     - Status
   * - fast_hot_low
     - function
     - PRBS7 bits decoded wrongly at the line termination, typical corner
     - at most 0
     - 0 bits
     - met
   * - fast_hot_low
     - function
     - PRBS7 bits decoded wrongly at the line termination
     - at most 0
     - 0 bits
     - met
   * - fast_hot_low
     - eye
     - vertical eye, 4 Gb/s PRBS7 of 50 uA peak-to-peak, differential at the line termination
     - at least 60
     - 74.412 mV
     - met
   * - fast_hot_low
     - eye
     - supply power with the bias current, during the PRBS7 pattern
     - at most 35
     - 15.595 mW
     - met
   * - fast_hot_low
     - eye_ripple
     - vertical eye as eye_height, with 20 mV peak to peak of 150 MHz ripple on vdd; the project's own row
     - at least 60
     - 73.38 mV
     - met
   * - fast_hot_low
     - ac
     - differential transimpedance at the line termination
     - at least 66
     - 69.412 dBOhm
     - met
   * - fast_hot_low
     - ac
     - -3 dB bandwidth of the transimpedance
     - at least 2
     - 1.3593 GHz
     - missed
   * - fast_hot_low
     - ac
     - closed-loop peaking of the TIA
     - at most 1
     - 0.07476 dB
     - met
   * - fast_hot_low
     - ac
     - bandwidth_stretch
     - at least 3
     - 1.3593 GHz
     - missed (stretch)
   * - fast_hot_low
     - loop
     - TIA loop phase margin
     - at least 55
     - 72.956 deg
     - met
   * - fast_hot_low
     - noise
     - input-referred noise, rms to 2 GHz, both TIAs counted
     - at most 0.6
     - 0.22858 uA
     - met
   * - fast_hot_low
     - noise
     - noise_stretch
     - at most 0.35
     - 0.22858 uA
     - met (stretch)
   * - fast_hot_low
     - s22
     - differential output reflection, 1 MHz to 2 GHz
     - at most -10
     - -13.662 dB
     - met
   * - fast_hot_low
     - supply
     - differential output per volt on vdd, worst from 10 MHz to 2 GHz, dark, mid-scale code; the project's own row
     - at most -10.5
     - -25.925 dB
     - met
   * - fast_hot_low
     - supply
     - as supply_rejection_dark, with 50 uA drawn out of iin; the project's own row
     - at most -10.5
     - -12.663 dB
     - met
   * - fast_hot_low
     - floors
     - worst V_ds minus V_dsat of every current source and sink, dark and with 50 uA drawn
     - at least 0
     - 41.805 mV
     - met
   * - fast_hot_low
     - dac
     - smaller side of the output offset range of the trim DAC
     - at least 80
     - 119.18 mV
     - met
   * - fast_hot_low
     - dac
     - half the largest trim step plus the DNL, the worst residual of a monotonic search; the project's own row
     - at most 4
     - 4.0582 mV
     - missed
   * - fast_hot_low
     - dac
     - trim span as trim_span, with a bench current of 95 uA; the project's own row
     - at least 80
     - 113.58 mV
     - met
   * - fast_hot_low
     - dac
     - trim residual bound as trim_residual_bound, with a bench current of 105 uA; the project's own row
     - at most 4
     - 4.29 mV
     - missed
   * - fast_hot_low
     - startup
     - settling of the output after the supply ramp
     - at most 500
     - 179.9 ns
     - met
   * - fast_hot_low
     - core_ac
     - main TIA at tia_out at 100 MHz, extracted core with the photodiode and 134 fF of gain stage input on each output; the project's own limit, the TIA's share of the chain's 66 dBOhm with the gain stage and buffer budgeted at +1.5 dB
     - at least 64.5
     - 66.536 dBOhm
     - met
   * - fast_hot_low
     - core_ac
     - -3 dB bandwidth of the main TIA at tia_out, extracted core as above; the project's own limit, the TIA's share of the chain's 2 GHz against the later poles
     - at least 2.45
     - 1.7554 GHz
     - missed
   * - fast_hot_low
     - output_ac
     - -3 dB bandwidth from the leaf's differential input to the termination, extracted leaf into the lines and far end; the project's own limit, the gain stage and follower's share of the chain's 2 GHz budget, where a gain stage pole of 4.5 GHz and a buffer and line pole of 5.2 GHz at slow_hot combine to about 3.4 GHz
     - at least 3.4
     - 2.1375 GHz
     - missed
   * - fast_hot_low
     - bias_startup
     - held-zero start-up of the constant-gm reference on the bias alone; the project's own row
     - at most 500
     - 17.85 ns
     - met
   * - slow_cold_bcs
     - function
     - PRBS7 bits decoded wrongly at the line termination, typical corner
     - at most 0
     - 0 bits
     - met
   * - slow_cold_bcs
     - function
     - PRBS7 bits decoded wrongly at the line termination
     - at most 0
     - 0 bits
     - met
   * - slow_cold_bcs
     - eye
     - vertical eye, 4 Gb/s PRBS7 of 50 uA peak-to-peak, differential at the line termination
     - at least 60
     - 77.125 mV
     - met
   * - slow_cold_bcs
     - eye
     - supply power with the bias current, during the PRBS7 pattern
     - at most 35
     - 12.302 mW
     - met
   * - slow_cold_bcs
     - eye_ripple
     - vertical eye as eye_height, with 20 mV peak to peak of 150 MHz ripple on vdd; the project's own row
     - at least 60
     - 74.043 mV
     - met
   * - slow_cold_bcs
     - ac
     - differential transimpedance at the line termination
     - at least 66
     - 65.684 dBOhm
     - missed
   * - slow_cold_bcs
     - ac
     - -3 dB bandwidth of the transimpedance
     - at least 2
     - 2.0777 GHz
     - met
   * - slow_cold_bcs
     - ac
     - closed-loop peaking of the TIA
     - at most 1
     - 0.92487 dB
     - met
   * - slow_cold_bcs
     - ac
     - bandwidth_stretch
     - at least 3
     - 2.0777 GHz
     - missed (stretch)
   * - slow_cold_bcs
     - loop
     - TIA loop phase margin
     - at least 55
     - 56.404 deg
     - met
   * - slow_cold_bcs
     - noise
     - input-referred noise, rms to 2 GHz, both TIAs counted
     - at most 0.6
     - 0.23878 uA
     - met
   * - slow_cold_bcs
     - noise
     - noise_stretch
     - at most 0.35
     - 0.23878 uA
     - met (stretch)
   * - slow_cold_bcs
     - s22
     - differential output reflection, 1 MHz to 2 GHz
     - at most -10
     - -13.798 dB
     - met
   * - slow_cold_bcs
     - supply
     - differential output per volt on vdd, worst from 10 MHz to 2 GHz, dark, mid-scale code; the project's own row
     - at most -10.5
     - -16.381 dB
     - met
   * - slow_cold_bcs
     - supply
     - as supply_rejection_dark, with 50 uA drawn out of iin; the project's own row
     - at most -10.5
     - -9.9749 dB
     - missed
   * - slow_cold_bcs
     - floors
     - worst V_ds minus V_dsat of every current source and sink, dark and with 50 uA drawn
     - at least 0
     - 157.21 mV
     - met
   * - slow_cold_bcs
     - dac
     - smaller side of the output offset range of the trim DAC
     - at least 80
     - 82.331 mV
     - met
   * - slow_cold_bcs
     - dac
     - half the largest trim step plus the DNL, the worst residual of a monotonic search; the project's own row
     - at most 4
     - 2.8768 mV
     - met
   * - slow_cold_bcs
     - dac
     - trim span as trim_span, with a bench current of 95 uA; the project's own row
     - at least 80
     - 78.429 mV
     - missed
   * - slow_cold_bcs
     - dac
     - trim residual bound as trim_residual_bound, with a bench current of 105 uA; the project's own row
     - at most 4
     - 3.0371 mV
     - met
   * - slow_cold_bcs
     - startup
     - settling of the output after the supply ramp
     - at most 500
     - 107.3 ns
     - met
   * - slow_cold_bcs
     - core_ac
     - main TIA at tia_out at 100 MHz, extracted core with the photodiode and 134 fF of gain stage input on each output; the project's own limit, the TIA's share of the chain's 66 dBOhm with the gain stage and buffer budgeted at +1.5 dB
     - at least 64.5
     - 64.947 dBOhm
     - met
   * - slow_cold_bcs
     - core_ac
     - -3 dB bandwidth of the main TIA at tia_out, extracted core as above; the project's own limit, the TIA's share of the chain's 2 GHz against the later poles
     - at least 2.45
     - 2.7711 GHz
     - met
   * - slow_cold_bcs
     - output_ac
     - -3 dB bandwidth from the leaf's differential input to the termination, extracted leaf into the lines and far end; the project's own limit, the gain stage and follower's share of the chain's 2 GHz budget, where a gain stage pole of 4.5 GHz and a buffer and line pole of 5.2 GHz at slow_hot combine to about 3.4 GHz
     - at least 3.4
     - 2.2794 GHz
     - missed
   * - slow_cold_bcs
     - bias_startup
     - held-zero start-up of the constant-gm reference on the bias alone; the project's own row
     - at most 500
     - 15.456 ns
     - met

Runs
----

- ``signoff sim crossings/samlux.toml function --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_function``
- ``signoff sim crossings/samlux.toml eye --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_eye``
- ``signoff sim crossings/samlux.toml eye_ripple --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_eye_ripple``
- ``signoff sim crossings/samlux.toml ac --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_ac``
- ``signoff sim crossings/samlux.toml loop --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_loop``
- ``signoff sim crossings/samlux.toml noise --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_noise``
- ``signoff sim crossings/samlux.toml s22 --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_s22``
- ``signoff sim crossings/samlux.toml supply --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_supply``
- ``signoff sim crossings/samlux.toml floors --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_floors``
- ``signoff sim crossings/samlux.toml dac --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_dac``
- ``signoff sim crossings/samlux.toml startup --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_startup``
- ``signoff sim crossings/samlux_core.toml core_ac --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_core_core_ac``
- ``signoff sim crossings/samlux_output.toml output_ac --corner fast_hot_low --out build/crossings/fast_hot_low/samlux_output_output_ac``
- ``signoff sim crossings/bias.toml bias_startup --corner fast_hot_low --out build/crossings/fast_hot_low/bias_bias_startup``
- ``signoff sim crossings/samlux.toml function --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_function``
- ``signoff sim crossings/samlux.toml eye --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_eye``
- ``signoff sim crossings/samlux.toml eye_ripple --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_eye_ripple``
- ``signoff sim crossings/samlux.toml ac --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_ac``
- ``signoff sim crossings/samlux.toml loop --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_loop``
- ``signoff sim crossings/samlux.toml noise --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_noise``
- ``signoff sim crossings/samlux.toml s22 --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_s22``
- ``signoff sim crossings/samlux.toml supply --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_supply``
- ``signoff sim crossings/samlux.toml floors --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_floors``
- ``signoff sim crossings/samlux.toml dac --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_dac``
- ``signoff sim crossings/samlux.toml startup --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_startup``
- ``signoff sim crossings/samlux_core.toml core_ac --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_core_core_ac``
- ``signoff sim crossings/samlux_output.toml output_ac --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/samlux_output_output_ac``
- ``signoff sim crossings/bias.toml bias_startup --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/bias_bias_startup``
