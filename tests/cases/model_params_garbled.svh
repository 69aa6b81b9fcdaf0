// A parameter file with a garbled number, for tests/test_model_fit.py.
// corner: tt
localparam real SUBRING_F0_HZ = 1.6e7;
localparam real SUBRING_A = 0.8.8;
localparam real SUBRING_KV = 0.3;
