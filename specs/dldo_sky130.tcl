# Target of the sky130 regulator: the tool's embedded default
dict create \
    name dldo_sky130 \
    kit sky130 \
    vin 1.8 \
    vref 1.5 \
    fclk 10e6 \
    cout 100e-12 \
    iload_max 1e-3 \
    comparator {
        pair_sigma_mv 5.0
        vout_error_mv 20.0
        mean_error_allowance_mv 12.0
        noise_target_mv 0.3
        offset_limit_mv 8.0
        noise_limit_mv 1.0
        matching_pairs 40
        matching_seed 11
        decision_ns 2.0
        input_l 0.5
    }
