// ==============================================================================
// ccii.va    Conveyor with its trim bank, fitted behavioural model
// ==============================================================================

`include "disciplines.vams"

module ccii_conveyor(y, x, zp, zn, vss);
    inout y, x, zp, zn, vss;
    electrical y, x, zp, zn, vss;
    electrical ylag, zplag, znlag;

    // ------------------------------------------------------------------------
    // Code and X resistance
    // ------------------------------------------------------------------------

    (* type="instance" *) parameter integer code = 13 from [0:31];

    parameter real r_int = 2.0e3  from (0:inf);
    parameter real r_min = 4.5e3  from [0:inf);
    parameter real w0    = 0.15e3 from [0:inf);
    parameter real w1    = 0.35e3 from [0:inf);
    parameter real w2    = 0.75e3 from [0:inf);
    parameter real w3    = 1.5e3  from [0:inf);
    parameter real w4    = 3.1e3  from [0:inf);

    // ------------------------------------------------------------------------
    // Lags, gains and port admittances
    // ------------------------------------------------------------------------

    parameter real gain  = 1.0     from (0:inf);
    parameter real lag_x = 50e-9   from [0:inf);
    parameter real lag_p = 50e-9   from [0:inf);
    parameter real lag_n = 50e-9   from [0:inf);
    parameter real a_p   = 1.0;
    parameter real a_n   = 1.0;
    parameter real cubic = 0.0;
    parameter real r_sq  = 0.0;
    parameter real r_cu  = 0.0;
    parameter real c_y   = 0.2e-12 from [0:inf);
    parameter real g_zp  = 0.2e-6;
    parameter real c_zp  = 0.2e-12 from [0:inf);
    parameter real g_zn  = 0.2e-6;
    parameter real c_zn  = 0.2e-12 from [0:inf);
    parameter real vcm   = 0.8;
    parameter real i_bound = 50e-6 from (0:inf);

    real r_x, u_x, i_lin, i_x, i_p, i_n, bent_x, bent_p, bent_n;

    analog begin
        r_x = r_int + r_min
            + w0*(code % 2) + w1*((code/2) % 2) + w2*((code/4) % 2)
            + w3*((code/8) % 2) + w4*((code/16) % 2);

        // Y input
        I(y, vss) <+ c_y*ddt(V(y, vss));

        // X: V(x) - V(y) = R_Xdig I(x) + r_sq I(x)^2 + r_cu I(x)^3, Y seen
        // through one lag. The Y-to-X gain applies about vcm only, so that it
        // draws no quiescent current. The class-AB loop's R_X,int bends with
        // its current; two fixed-point steps solve for I(x), since the bend is
        // a few percent of R_Xdig, and tanh bounds it as for the Z cubic.
        I(ylag, vss) <+ V(ylag, vss) - V(y, vss);
        I(ylag, vss) <+ lag_x*ddt(V(ylag, vss));
        u_x = V(x, vss) - vcm - gain*(V(ylag, vss) - vcm);
        i_lin = u_x/r_x;
        bent_x = i_bound*tanh(i_lin/i_bound);
        i_x = (u_x - r_sq*bent_x*bent_x - r_cu*bent_x*bent_x*bent_x)/r_x;
        bent_x = i_bound*tanh(i_x/i_bound);
        i_x = (u_x - r_sq*bent_x*bent_x - r_cu*bent_x*bent_x*bent_x)/r_x;
        I(x, vss) <+ i_x;

        // Z copies, each through a lag of its own. The lag nodes hold
        // R_Xdig I(x), in volts, so that they stay well scaled.
        I(zplag, vss) <+ V(zplag, vss) - r_x*i_x;
        I(zplag, vss) <+ lag_p*ddt(V(zplag, vss));
        I(znlag, vss) <+ V(znlag, vss) - r_x*i_x;
        I(znlag, vss) <+ lag_n*ddt(V(znlag, vss));
        i_p = V(zplag, vss)/r_x;
        i_n = V(znlag, vss)/r_x;

        // The cubic term is taken of a current bounded by i_bound, because
        // a bare negative cubic folds the Z current back near 0.3 mA and
        // stalls the operating point's search.
        bent_p = i_bound*tanh(i_p/i_bound);
        bent_n = i_bound*tanh(i_n/i_bound);
        I(zp, vss) <+ a_p*(i_p + cubic*bent_p*bent_p*bent_p);
        I(zn, vss) <+ -a_n*(i_n + cubic*bent_n*bent_n*bent_n);

        // Z output admittances about vcm
        I(zp, vss) <+ g_zp*(V(zp, vss) - vcm) + c_zp*ddt(V(zp, vss));
        I(zn, vss) <+ g_zn*(V(zn, vss) - vcm) + c_zn*ddt(V(zn, vss));
    end
endmodule
