# tests/cases/noise: inputs of tests/test_noise_budget.py and tests/test_noise.py

- three_resistors.txt: written by ngspice 45 from three_resistors.sp (its generator, in this
  folder: `ngspice -b three_resistors.sp`), a .noise spectrum in the form that the noise part reads.
- dotted.txt: written by hand in the form of the bench's own .noise files (device names with dots,
  as the kit's cells give them, and each device's parts after its total).
