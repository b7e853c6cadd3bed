# sky130A kit table for hakdropsizer
dict create \
    name sky130 \
    pdk sky130A \
    models {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} \
    corners {tt tt ss ss ff ff} \
    mismatch_suffix _mm \
    processes {tt ss ff sf fs} \
    temperatures {-40 27 125} \
    xschemrc {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc} \
    magicrc {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc} \
    nfet sky130_fd_pr__nfet_01v8 \
    pfet sky130_fd_pr__pfet_01v8 \
    nfet_symbol sky130_fd_pr/nfet_01v8.sym \
    pfet_symbol sky130_fd_pr/pfet_01v8.sym \
    wmin 0.42 \
    lmin 0.15 \
    grid 0.005 \
    vdd 1.8
