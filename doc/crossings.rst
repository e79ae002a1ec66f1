Crossings
=========

The project's corners move transistors and passives together, so two more cases are run
outside CI, where they pull against each other: slow transistors with low resistance and
capacitance at -40 C, and fast transistors with high resistance and capacitance at 105 C,
both at 1.62 V. The untrimmed full scale, the trim range and the unit source's headroom
take their extremes there.

``make crossings`` runs each block's shortest bench at both cases through ``signoff sim``,
on a configuration that ``lawn/crossings.py`` writes from ``signoff/lawn.toml`` with the
two cases as its corners and the rows of those benches. The benches simulate exactly what
CI simulates: the extracted core, every other block as its schematic, nominal devices, trim
16 unless the bench searches it.

The figures below are from ``python3 -m lawn.crossings --jobs 2`` (the command that ``make
crossings`` runs, with an output folder of its own) at commit c634f33, after the replica's vbs
loop was mended (see the design failures). Every row of these benches was met at both cases
but one: ``vbh_regulation``, which stays pending, reads 8.14 and 7.03 mV there against 5 mV.

.. list-table::
   :header-rows: 1

   * - bench (blocks)
     - figure
     - ss, res low, -40 C
     - ff, res high, 105 C
   * - stability (lawn_opamp, lawn_bias)
     - phase margin, tail margin
     - 104.4 deg, 175 mV
     - 97.7 deg, 573 mV
   * - replica_loop (lawn_replica)
     - vbs and vbh loop margins
     - 87.8, 87.4 deg
     - 83.9, 98.3 deg
   * - startup (bias with core and drivers)
     - after the ramp, from the zero-current state
     - 1.39 us, 1.61 us
     - 1.48 us, 2.43 us
   * - trim (bias and core)
     - full scale at trim 16, after the search (code)
     - 2.373 mA, 1.999 mA (6)
     - 1.729 mA, 1.999 mA (30)
   * - trim
     - headroom of unit source and source cascode
     - 71.4 mV
     - 72.9 mV
   * - trim
     - vbs loop error i - f at the chosen code and at trim 31
     - -2.09, 0.23 mV
     - 3.85, 3.77 mV
   * - trim
     - vbh loop error t - a at the chosen code and at trim 31
     - 8.14, 7.01 mV
     - -6.72, -7.03 mV
   * - linearity (bias and core, nominal devices)
     - INL, DNL
     - 0.055, 0.059 LSB
     - 0.040, 0.043 LSB
   * - switching (driver and one unary cell)
     - delay spread over the swing, plain pair
     - 0.92 ps, 26.0 ps
     - 2.25 ps, 37.2 ps
   * - switching
     - direction difference, source dips
     - 1.11 ps, 34.3 and 34.1 mV
     - 5.00 ps, 51.7 and 51.0 mV
   * - glitch (clock, decoder, whole DAC)
     - 127 to 128, 128 to 127
     - 0.94, 0.95 pV·s
     - 1.23, 1.27 pV·s

The fast, hot case with high resistance gives the largest direction difference (5.00 ps
against at most 2.8 ps at the three corners) and needs trim code 30 to reach 2 mA, one code
short of the top. The tone is not run at the crossings, since the
glitch bench is the shortest run of the whole DAC.

The record before this one, at commit faaf857, gave the replica's margins as 88.0 and 87.6 deg
and 91.4 and 98.9 deg. Its vbs loop had lost regulation at trim 31 in both cases and at the
chosen code 30 of the fast, hot case, which that table did not show. Its other figures lie
within 0.07 ps, 0.03 pV·s, 0.07 us, 0.003 mA and 0.1 mV of these. The linearity staircase read
0.052 and 0.055 LSB, and 0.037 and 0.040 LSB, at commit 5994649.
