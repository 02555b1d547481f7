* common mode and reference pair of the benches, 0.4 V and 50.2 mV apart
.param vcmv=0.40 vref=0.0502
