"""Paper reference point"""

from kaolin import equations, loopsim

# Table I of "Stability of the Baseline Holder in Readout Circuits for
# Radiation Detectors", in SI units
A_AMP = 100.0
G0 = 4.3e-6
N = 1.59
V_T = 25.8e-3
I_NL = 100e-9
C1 = 0.5e-12
I_LP = 16.62e-12
C2 = 7.5e-12
H0 = 10**6.5
TAU = 167e-9
ORDER = 3
V_P = 10e-3

# Current limiter of Section III
C_E = 2.7e-15
SHIFT_PLAIN = 0.8
SHIFT_SOURCE = 0.3

# Derived values
N_VT = N * V_T
K = I_NL / C1

# Discharge time of Section II.B, the pulse of Fig. 10 and the paper's results
PAPER_DISCHARGE_TIME = 1e-6
PULSE_HEIGHT = 20e-3
ICMAX1_PAPER = 5e-9
LAMBDA_PAPER = 1.6


def loop():
    """Loop model of Fig. 2 at the Table I values."""
    return loopsim.Loop(
        h0=H0, tau=TAU, order=ORDER, a_amp=A_AMP, g0=G0,
        i_nl=I_NL, c1=C1, i_lp=I_LP, c2=C2, n_vt=N_VT,
    )


def table_one():
    """Figures recomputed from Table I, in display units, with the paper's I_Cmax1 and lambda beside them."""
    icmax = equations.discharge_current(PAPER_DISCHARGE_TIME, K, I_LP, C2, N_VT)
    t_dis = equations.discharge_time(A_AMP, V_P, K, ORDER, TAU)
    return {
        "icmax_ratio": icmax / I_LP,
        "t_dis_us": t_dis * 1e6,
        "vfp19_mv_0v8": equations.limited_undershoot(H0, G0, C_E, C2, SHIFT_PLAIN) * 1e3,
        "vfp19_mv_0v3": equations.limited_undershoot(H0, G0, C_E, C2, SHIFT_SOURCE) * 1e3,
        "a_cl_kohm": equations.closed_loop_gain(A_AMP, G0) * 1e-3,
        "f21": equations.stability_factor(K, H0, A_AMP, G0, I_LP, C2),
        "icmax1_na": equations.limited_current(C_E, SHIFT_PLAIN, K, N_VT) * 1e9,
        "icmax1_na_paper": ICMAX1_PAPER * 1e9,
        "lambda": loopsim.shape_factor(loop(), PULSE_HEIGHT),
        "lambda_paper": LAMBDA_PAPER,
    }


def format_table_one(table=None):
    """Lines of name = value for table_one(), or for the table given."""
    if table is None:
        table = table_one()
    return "\n".join(f"{name} = {value:.4g}" for name, value in table.items())
