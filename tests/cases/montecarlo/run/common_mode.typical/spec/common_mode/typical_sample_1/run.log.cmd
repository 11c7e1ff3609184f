cd tests/cases/montecarlo/run/common_mode.typical/spec/common_mode/typical_sample_1 && ngspice -b run.sp
