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

The figures below are from ``make crossings JOBS=3`` at commit faaf857, whose circuits and
benches are those of the CI run that the README quotes. Every row of these benches was met
at both cases.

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
     - 88.0, 87.6 deg
     - 91.4, 98.9 deg
   * - startup (bias with core and drivers)
     - after the ramp, from the zero-current state
     - 1.32 us, 1.59 us
     - 1.46 us, 2.41 us
   * - trim (bias and core)
     - full scale at trim 16, after the search (code)
     - 2.373 mA, 2.002 mA (6)
     - 1.729 mA, 1.997 mA (30)
   * - trim
     - headroom of unit source and source cascode
     - 71.4 mV
     - 73.0 mV
   * - linearity (bias and core, nominal devices)
     - INL, DNL
     - 0.052, 0.055 LSB
     - 0.037, 0.040 LSB
   * - switching (driver and one unary cell)
     - delay spread over the swing, plain pair
     - 0.93 ps, 26.0 ps
     - 2.26 ps, 37.2 ps
   * - switching
     - direction difference, source dips
     - 1.12 ps, 34.3 and 34.1 mV
     - 5.06 ps, 51.7 and 51.0 mV
   * - glitch (clock, decoder, whole DAC)
     - 127 to 128, 128 to 127
     - 0.93, 0.95 pV·s
     - 1.26, 1.26 pV·s

The fast, hot case with high resistance gives the largest direction difference (5.06 ps
against at most 2.8 ps at the three corners) and needs trim code 30 to reach 2 mA, one code
short of the top. The tone is not run at the crossings, since the
glitch bench is the shortest run of the whole DAC.

The linearity figures are from ``python3 -m lawn.crossings --jobs 2 linearity`` at commit
5994649, after the bench became a staircase in a transient with the bias generator in the
circuit. The pinned sweep of faaf857 had read 0.048 and 0.051 LSB, and 0.033 and 0.035 LSB.
The staircase settled within 0.017 and 0.010 LSB in its reading windows.
