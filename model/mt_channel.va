// ----------------------------------------------------------------------------
// mt_channel.va          behavioural model of the Mastertrim channel
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module mt_channel (inp, inn, outp, outn, gain, rst, trim, vss);
    inout inp, inn, outp, outn, gain, rst, trim, vss;
    electrical inp, inn, outp, outn, gain, rst, trim, vss;

    // internal states
    electrical noise_node, pole1, pole2, integ, filter;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // gain of each code (V/V) and the two poles of the VGA (Hz)
    parameter real gain0         = 1.0    from (0:inf);
    parameter real gain1         = 1.585  from (0:inf);
    parameter real gain2         = 2.512  from (0:inf);
    parameter real gain3         = 3.981  from (0:inf);
    parameter real gain4         = 6.310  from (0:inf);
    parameter real pole1_hz      = 20e6   from (0:inf);
    parameter real pole2_hz      = 200e6  from (0:inf);

    // servo: integrator, injection filter and injection ratio
    parameter real res_int       = 1e6    from (0:inf);
    parameter real cap_int       = 21e-12 from (0:inf);
    parameter real res_filter    = 1e6    from (0:inf);
    parameter real cap_filter    = 8e-12  from (0:inf);
    parameter real injection     = 0.0625 from (0:inf);

    // input offset (V), noise densities (V/rtHz, flicker at 1 Hz)
    parameter real offset        = 0.0;
    parameter real noise_white   = 6e-9   from [0:inf);
    parameter real noise_flicker = 1e-6   from [0:inf);

    // output-referred cubic term (1/V^2) and output common mode (V)
    parameter real cubic         = 0.0;
    parameter real out_cm        = 1.0;

    // reset: threshold, sharpness and clearing conductance
    parameter real rst_threshold = 0.9    from (0:inf);
    parameter real rst_width     = 0.02   from (0:inf);
    parameter real rst_gain      = 1e4    from (0:inf);

    real code, a, clear, vin, y, limit, vout;

    analog begin

        // --------------------------------------------------------------------
        // Gain code, interpolated between codes
        // --------------------------------------------------------------------

        code = min(max(V(gain, vss), 0.0), 4.0);
        if (code < 1.0)
            a = gain0 + (gain1 - gain0) * code;
        else if (code < 2.0)
            a = gain1 + (gain2 - gain1) * (code - 1.0);
        else if (code < 3.0)
            a = gain2 + (gain3 - gain2) * (code - 2.0);
        else
            a = gain3 + (gain4 - gain3) * (code - 3.0);

        // --------------------------------------------------------------------
        // Input-referred noise
        // --------------------------------------------------------------------

        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(noise_white * noise_white, "white");
        I(noise_node) <+ flicker_noise(noise_flicker * noise_flicker, 1.0, "flicker");

        // --------------------------------------------------------------------
        // Signal path
        // --------------------------------------------------------------------

        // the injection pair shares the input pair's sources, so it sees the
        // same gain and poles
        vin = V(inp, inn) + offset + V(noise_node) + injection * V(filter);

        I(pole1) <+ V(pole1) - a * vin;
        I(pole1) <+ ddt(V(pole1)) / (`M_TWO_PI * pole1_hz);
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ ddt(V(pole2)) / (`M_TWO_PI * pole2_hz);

        // The cubic is held flat past its peak, so a large step cannot fold
        // the output back.
        y = V(pole2);
        if (cubic > 0.0) begin
            limit = 1.0 / sqrt(3.0 * cubic);
            y = min(max(y, -limit), limit);
        end
        vout = y - cubic * y * y * y + V(trim, vss);

        V(outp, vss) <+ out_cm + 0.5 * vout;
        V(outn, vss) <+ out_cm - 0.5 * vout;

        // --------------------------------------------------------------------
        // Offset servo
        // --------------------------------------------------------------------

        // Reset discharges the integrator and the injection filter through a
        // large conductance, a few ns, instead of a switched state.
        clear = rst_gain / (1.0 + exp(-(V(rst, vss) - rst_threshold) / rst_width));

        I(integ) <+ ddt(res_int * cap_int * V(integ)) + vout + clear * V(integ);
        I(filter) <+ ddt(res_filter * cap_filter * V(filter)) + V(filter) - V(integ)
                     + clear * V(filter);
    end
endmodule
