`include "constants.vams"
`include "disciplines.vams"

module haltrim_lna(in, out);
    inout in, out;
    electrical in, out;
    electrical noise_in;

    (* type="instance" *) parameter real freq = 2.44e9 from (0:inf);
    (* type="instance" *) parameter real s11_re = 0.0 from (-1:1);
    (* type="instance" *) parameter real s11_im = 0.0 from (-1:1);
    (* type="instance" *) parameter real s21_re = 1.0;
    (* type="instance" *) parameter real s21_im = 0.0;
    (* type="instance" *) parameter real nf_db = 0.0 from [0:inf);
    parameter real z0 = 50.0 from (0:inf);

    real omega, mismatch, z_re, z_im, drive_re, drive_im, drive_sq, gm_re, gm_im, noise_psd;

    analog begin
        omega = 2 * `M_PI * freq;

        // input impedance z0 (1 + s11) / (1 - s11)
        mismatch = (1 - s11_re) * (1 - s11_re) + s11_im * s11_im;
        z_re = z0 * (1 - s11_re * s11_re - s11_im * s11_im) / mismatch;
        z_im = z0 * 2 * s11_im / mismatch;

        // the source puts (1 + s11) / 2 of its emf on the input, and a matched output
        // gives half of gm v(in) z0 to the load, so s21 = gm z0 (1 + s11) / 2
        drive_re = 1 + s11_re;
        drive_im = s11_im;
        drive_sq = drive_re * drive_re + drive_im * drive_im;
        gm_re = 2 / z0 * (s21_re * drive_re + s21_im * drive_im) / drive_sq;
        gm_im = 2 / z0 * (s21_im * drive_re - s21_re * drive_im) / drive_sq;

        // added noise at the source emf is 4 k T0 z0 (F - 1), scaled to the input as the emf is
        noise_psd = `P_K * 290.0 * z0 * (pow(10, nf_db / 10) - 1) * drive_sq;

        // reactances are exact at freq and scale as an inductor's elsewhere
        V(in) <+ z_re * I(in) + z_im / omega * ddt(I(in));
        V(noise_in) <+ white_noise(noise_psd, "input");
        I(out) <+ V(out) / z0;
        I(out) <+ -gm_re * (V(in) + V(noise_in)) - gm_im / omega * ddt(V(in) + V(noise_in));
    end
endmodule
