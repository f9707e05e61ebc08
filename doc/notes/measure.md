# measure design notes

## Energy checks hidden by the default tolerance of pytest.approx

An end-of-window interpolation fault that moved an integral by 0.7% still passed the energy tests.
pytest.approx allows an absolute error of 1e-12 by default, which is as large as the energies themselves when they are given in joules (7 pJ is 7e-12).
The energy tests now compare through a helper that sets abs=0, so only the relative tolerance applies.
Keep abs=0, or work in pJ, in any new test on energies or times given in SI units.
