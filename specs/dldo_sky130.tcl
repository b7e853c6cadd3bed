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
    } \
    switch {
        units 64
        margin 1.25
        vout_min 1.47
        wire_ohm 100
        lengths {0.15 0.25 0.35 0.5 0.6 0.7 0.8 1.0}
        width_step 0.02
        width_max 2.0
        widths_per_length 3
        sweep_step 0.01
    } \
    loop {
        update_delay_ns 5.0
        entry_periods 64
        settle_periods 16
        window_periods 32
        noise_seed 7
        load_rolloff 0.2
        ripple_load 5e-4
        light_load 1e-4
        load_step 0.05
        cout_esr 0.5
    } \
    controller {
        delay_stages 6
    }
