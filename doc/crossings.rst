Crossings
=========

Each block's short benches, and the function and eye benches of the whole chain, are run at the two crossings of the specification's ranges that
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
     - met on the schematic
   * - fast_hot_low
     - function
     - PRBS7 bits decoded wrongly at the line termination
     - at most 0
     - 0 bits
     - met on the schematic
   * - fast_hot_low
     - eye
     - vertical eye, 4 Gb/s PRBS7 of 50 uA peak-to-peak, differential at the line termination
     - at least 60
     - 93.17 mV
     - met on the schematic
   * - fast_hot_low
     - eye
     - supply power with the bias current, during the PRBS7 pattern
     - at most 35
     - 16.245 mW
     - met on the schematic
   * - fast_hot_low
     - ac
     - differential transimpedance at the line termination
     - at least 66
     - 69.462 dBOhm
     - met on the schematic
   * - fast_hot_low
     - ac
     - -3 dB bandwidth of the transimpedance
     - at least 2
     - 1.586 GHz
     - missed on the schematic
   * - fast_hot_low
     - ac
     - closed-loop peaking of the TIA
     - at most 1
     - 0.06547 dB
     - met on the schematic
   * - fast_hot_low
     - ac
     - bandwidth_stretch
     - at least 3
     - 1.586 GHz
     - missed on the schematic (stretch)
   * - fast_hot_low
     - loop
     - TIA loop phase margin
     - at least 55
     - 70.613 deg
     - met on the schematic
   * - fast_hot_low
     - noise
     - input-referred noise, rms to 2 GHz, both TIAs counted
     - at most 0.6
     - 0.24838 uA
     - met on the schematic
   * - fast_hot_low
     - noise
     - noise_stretch
     - at most 0.35
     - 0.24838 uA
     - met on the schematic (stretch)
   * - fast_hot_low
     - s22
     - differential output reflection, 1 MHz to 2 GHz
     - at most -10
     - -14.182 dB
     - met on the schematic
   * - fast_hot_low
     - floors
     - worst V_ds minus V_dsat of every current source and sink, dark and with 50 uA drawn
     - at least 0
     - 36.533 mV
     - met on the schematic
   * - fast_hot_low
     - dac
     - smaller side of the output offset range of the trim DAC
     - at least 80
     - 119.81 mV
     - met on the schematic
   * - fast_hot_low
     - dac
     - half the largest trim step plus the DNL, the worst residual of a monotonic search; the project's own row
     - at most 4
     - 4.0828 mV
     - missed on the schematic
   * - fast_hot_low
     - startup
     - settling of the output after the supply ramp
     - at most 500
     - 171.9 ns
     - met on the schematic
   * - slow_cold_bcs
     - function
     - PRBS7 bits decoded wrongly at the line termination, typical corner
     - at most 0
     - 0 bits
     - met on the schematic
   * - slow_cold_bcs
     - function
     - PRBS7 bits decoded wrongly at the line termination
     - at most 0
     - 0 bits
     - met on the schematic
   * - slow_cold_bcs
     - eye
     - vertical eye, 4 Gb/s PRBS7 of 50 uA peak-to-peak, differential at the line termination
     - at least 60
     - 77.363 mV
     - met on the schematic
   * - slow_cold_bcs
     - eye
     - supply power with the bias current, during the PRBS7 pattern
     - at most 35
     - 13.327 mW
     - met on the schematic
   * - slow_cold_bcs
     - ac
     - differential transimpedance at the line termination
     - at least 66
     - 65.679 dBOhm
     - missed on the schematic
   * - slow_cold_bcs
     - ac
     - -3 dB bandwidth of the transimpedance
     - at least 2
     - 2.2372 GHz
     - met on the schematic
   * - slow_cold_bcs
     - ac
     - closed-loop peaking of the TIA
     - at most 1
     - 0.78486 dB
     - met on the schematic
   * - slow_cold_bcs
     - ac
     - bandwidth_stretch
     - at least 3
     - 2.2372 GHz
     - missed on the schematic (stretch)
   * - slow_cold_bcs
     - loop
     - TIA loop phase margin
     - at least 55
     - 58.671 deg
     - met on the schematic
   * - slow_cold_bcs
     - noise
     - input-referred noise, rms to 2 GHz, both TIAs counted
     - at most 0.6
     - 0.2479 uA
     - met on the schematic
   * - slow_cold_bcs
     - noise
     - noise_stretch
     - at most 0.35
     - 0.2479 uA
     - met on the schematic (stretch)
   * - slow_cold_bcs
     - s22
     - differential output reflection, 1 MHz to 2 GHz
     - at most -10
     - -17.659 dB
     - met on the schematic
   * - slow_cold_bcs
     - floors
     - worst V_ds minus V_dsat of every current source and sink, dark and with 50 uA drawn
     - at least 0
     - 154.07 mV
     - met on the schematic
   * - slow_cold_bcs
     - dac
     - smaller side of the output offset range of the trim DAC
     - at least 80
     - 82.462 mV
     - met on the schematic
   * - slow_cold_bcs
     - dac
     - half the largest trim step plus the DNL, the worst residual of a monotonic search; the project's own row
     - at most 4
     - 2.8718 mV
     - met on the schematic
   * - slow_cold_bcs
     - startup
     - settling of the output after the supply ramp
     - at most 500
     - 100.9 ns
     - met on the schematic

Runs
----

- ``signoff sim crossings/samlux.toml function --corner fast_hot_low --out build/crossings/fast_hot_low/function``
- ``signoff sim crossings/samlux.toml eye --corner fast_hot_low --out build/crossings/fast_hot_low/eye``
- ``signoff sim crossings/samlux.toml ac --corner fast_hot_low --out build/crossings/fast_hot_low/ac``
- ``signoff sim crossings/samlux.toml loop --corner fast_hot_low --out build/crossings/fast_hot_low/loop``
- ``signoff sim crossings/samlux.toml noise --corner fast_hot_low --out build/crossings/fast_hot_low/noise``
- ``signoff sim crossings/samlux.toml s22 --corner fast_hot_low --out build/crossings/fast_hot_low/s22``
- ``signoff sim crossings/samlux.toml floors --corner fast_hot_low --out build/crossings/fast_hot_low/floors``
- ``signoff sim crossings/samlux.toml dac --corner fast_hot_low --out build/crossings/fast_hot_low/dac``
- ``signoff sim crossings/samlux.toml startup --corner fast_hot_low --out build/crossings/fast_hot_low/startup``
- ``signoff sim crossings/samlux.toml function --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/function``
- ``signoff sim crossings/samlux.toml eye --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/eye``
- ``signoff sim crossings/samlux.toml ac --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/ac``
- ``signoff sim crossings/samlux.toml loop --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/loop``
- ``signoff sim crossings/samlux.toml noise --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/noise``
- ``signoff sim crossings/samlux.toml s22 --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/s22``
- ``signoff sim crossings/samlux.toml floors --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/floors``
- ``signoff sim crossings/samlux.toml dac --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/dac``
- ``signoff sim crossings/samlux.toml startup --corner slow_cold_bcs --out build/crossings/slow_cold_bcs/startup``
