# nominal design values for the real-number model: the kit's npn13G2 card at Nx = 1, the unit
# counts of circuits/ at their nominal unit values, the kit's rppd coefficients, and a round
# current gain
set design_values {
    is_a        1.2025e-17
    nf          1.018
    tnf_per_k   1.5e-4
    xti         2.3
    eg_ev       1.056
    tnom_c      27
    n1          256
    n2          256
    beta1       500
    beta2       500
    xtb         -2
    r1_ohm      60e3
    r2_ohm      40e3
    rl1_ohm     20e3
    rl2_ohm     200e3
    ra_ohm      60.2e3
    rb_ohm      322.5e3
    tc1_per_k   170e-6
    tc2_per_k2  0.4e-6
}
