// A parameter file that lost its supply coefficient, for tests/test_model_fit.py.
// corner: tt
localparam real SUBRING_F0_HZ = 1.6e7;
localparam real SUBRING_A = 0.88;
