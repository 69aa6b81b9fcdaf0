// Known parameters for tests/test_model_fit.py, not a fit.
// f = F0_HZ (ibias / 1 uA)^A (1 + KV (vdd - 1.8 V))
// corner: tt
localparam real SUBRING_F0_HZ = 1.6e7;
localparam real SUBRING_A = 0.88;
localparam real SUBRING_KV = 0.3;
