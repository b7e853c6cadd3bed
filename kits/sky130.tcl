# sky130A kit table for hakdropsizer
dict create \
    name sky130 \
    pdk sky130A \
    models {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} \
    separate_models {$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice} \
    device_prefix sky130_fd_pr__ \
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
    vdd 1.8 \
    stdcells {
        library sky130_fd_sc_hd
        prefix sky130_fd_sc_hd__
        spice {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
        lef {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef}
        tap tapvpwrvgnd_1
        fill {fill_1 fill_2 fill_4 fill_8}
        symbols sky130_stdcells
        power {VGND vss VNB vss VPB vccd VPWR vccd}
        rails {VGND VPWR}
        flop {cell dfstp_1 clock CLK data D preset SET_B stored Q gate Q}
        stored_off 1
        mux {cell mux2_1 when_low A0 when_high A1 select S out X}
        tie {cell conb_1 high HI low LO}
        nor {cell nor2_1 a A b B out Y}
        or {cell or2_1 a A b B out X}
        delay {cell clkdlybuf4s50_1 in A out X}
        buffer {cell buf_4 in A out X}
        clock_gate {cell dlclkp_4 clock CLK enable GATE out GCLK}
        hold {cell dlxtp_1 data D enable GATE out Q}
        and_not {cell and2b_1 a_n A_N b B out X}
    } \
    sheet_ohm {li 12.8 m1 0.125 m2 0.125} \
    diffusion_contact {pdiffc 585.0 0.17 0.17} \
    upper_metal {69/44 70/* 71/* 72/* 74/* 89/44 97/44} \
    mim {
        model sky130_fd_pr__cap_mim_m3_1
        symbol sky130_fd_pr/cap_mim_m3_1.sym
        generator {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl}
        defaults sky130::sky130_fd_pr__cap_mim_m3_1_defaults
        draw sky130::sky130_fd_pr__cap_mim_m3_1_draw
        grid 0.01
    }
