// sdm_model: real-number model of the bafresonator_sdm loop (architecture sections 1 and 6), one
// loop cycle per rising clock edge. It reads as sdm/loop.py's difference equations with the
// circuit's errors added:
//
//   y[n]    = sign(v2[n] - vos)                         (n >= 1; y[0] = +1, the reset state)
//   target1 = b1 (x[n] - y[n]) - gr v2[n] - eps1(v1) v1[n]       (Phi2 step of int1)
//   v1[n+1] = v1[n] + step(target1; sr1, tau1, tw) + n1[n]
//   target2 = c1 v1[n] - b2 y[n] - eps2(v2) v2[n]                (Phi2 step of int2)
//   v2[n+1] = v2[n] + step(target2; sr2, tau2, tw) + n2[n]
//
//   eps_i(v)  = eps_i + kin_i (1/A_i(v) - 1/A_i0)    leak: gres's eps_i at small signal, rising
//   1/A_i(v)  = 1/A_i0 + (1/A_imin - 1/A_i0) min(|v|/vsw, 1)   as the OTA's gain falls with swing
//   kin1 = b1 + gr, kin2 = c1 + b2 + eps2            summing-node capacitance over Cint
//   step(d)   single-pole OTA: slew at sr, then settle with tau, in the window tw
//   n1, n2    thermal noise, an ESTIMATE (seeded Gaussian samples; ngspice's devices are silent in
//             a transient, so kT/C and the OTAs' white noise are computed, not simulated):
//             var(n1) = 4 kT (cs1 + cg) / cint1^2 + kin1^2 sn1 / (4 tau1)
//             var(n2) = 4 kT (cs2 + cdac2 + cd) / cint2^2 + kin2^2 sn2 / (4 tau2)
//             (kT/C of each sampling capacitor, both phases, both sides; the OTA's input noise
//             density over its closed-loop noise bandwidth 1/(4 tau); the input's kT/C nx is in n1)
//   v1, v2 clipped at the OTAs' output limits clip1, clip2, as sdm/loop.py does.
//
// x is in units of full scale (1.0 V differential); v1, v2 in volts differential.
// Timing: on each rising edge with rst low the model takes x and the decision y on its output (the
// one made at the previous edge, or the reset's +1 at the first edge after release), steps v1 and
// v2 once and puts the next decision on y. A bench sets x between edges and reads y[n] before edge
// n: then y[0] = +1, y[1], ... are sdm/loop.py's decisions for inputs x[0], x[1], ...
//
// Parameters are read once, at time 0, from the file named by the plusarg +params=FILE: lines
// `name = value  # source` (blank lines and comment lines allowed). An unknown or repeated name,
// a missing name, a value that is not a number or out of its range, or a file that can't be read
// is a $fatal. +seed=N, if given, replaces the file's seed.
module sdm_model (input  logic clk,   // one loop cycle per rising edge
                  input  logic rst,   // high: v1 = v2 = 0 and the decision is held at +1
                  input  real  x,     // input in units of full scale (1.0 V differential)
                  output logic y);    // decision: 1 = +1, 0 = -1

    localparam real K_B = 1.380649e-23;  // Boltzmann, J/K
    localparam real VSW = 0.5;           // swing of the ota dc benches' least gain, V differential
    localparam real TWO_PI = 6.283185307179586;

    // ---- parameters (from the +params file)
    real b1, gr, c1, b2, eps1, eps2;            // gres
    real a1_db, a1_min_db, a2_db, a2_min_db;    // OTA gains: mid swing and least over +/-0.5 V, dB
    real sr1, tau1, sr2, tau2, tw;              // slew V/s, tau s, integration window s
    real vos;                                   // comparator offset, V differential
    real temp_k, cs1, cg, cint1, cs2, cdac2, cd, cint2;  // K, F
    real sn1, sn2;                              // OTA input white noise density, V^2/Hz differential
    real clip1, clip2;                          // OTA output limits, V differential
    int  noise;                                 // 1: add the noise estimate
    longint unsigned seed;

    // ---- derived
    real kin1, kin2;                 // summing-node capacitance over Cint
    real ia1_0, ia1_min, ia2_0, ia2_min;  // 1/A at mid swing and least
    real sig1, sig2;                 // noise sigma a cycle on v1, v2 (ESTIMATE)
    longint unsigned rng;            // xorshift64* state

    // ---- state
    real v1, v2;

    // ---- the loop
    always @(posedge clk or posedge rst) begin
        real yv, target1, target2, n1, n2, v1n, v2n;
        if (rst) begin
            v1 <= 0.0;
            v2 <= 0.0;
            y  <= 1'b1;
        end else begin
            yv = y ? 1.0 : -1.0;
            n1 = 0.0;
            n2 = 0.0;
            if (noise != 0) gauss_pair(n1, n2);
            target1 = b1 * (x - yv) - gr * v2 - eps_of(eps1, kin1, ia1_0, ia1_min, v1) * v1;
            target2 = c1 * v1 - b2 * yv - eps_of(eps2, kin2, ia2_0, ia2_min, v2) * v2;
            v1n = clip(v1 + step(target1, sr1, tau1, tw) + sig1 * n1, clip1);
            v2n = clip(v2 + step(target2, sr2, tau2, tw) + sig2 * n2, clip2);
            v1 <= v1n;
            v2 <= v2n;
            y  <= v2n > vos;
        end
    end

    // leak of an integrator at output v: gres's eps at small signal, plus the OTA's gain loss
    function automatic real eps_of(real eps, real kin, real ia0, real iamin, real v);
        real s;
        s = (v < 0.0 ? -v : v) / VSW;
        if (s > 1.0) s = 1.0;
        return eps + kin * (iamin - ia0) * s;
    endfunction

    // Phi2 step of a single-pole OTA integrator towards d: slew at sr while |error| > sr tau,
    // then settle exponentially with tau, until the window tw closes
    function automatic real step(real d, real sr, real tau, real tw_);
        real ad, sd, ts;
        ad = d < 0.0 ? -d : d;
        sd = d < 0.0 ? -1.0 : 1.0;
        if (ad <= sr * tau) return d * (1.0 - $exp(-tw_ / tau));   // linear settling only
        ts = ad / sr - tau;                                          // slewing time
        if (ts >= tw_) return sd * sr * tw_;                         // slews through the window
        return d - sd * sr * tau * $exp(-(tw_ - ts) / tau);
    endfunction

    function automatic real clip(real v, real lim);
        return v > lim ? lim : (v < -lim ? -lim : v);
    endfunction

    // ---- noise generator: xorshift64* uniform samples, Box-Muller to a pair of unit Gaussians
    function automatic longint unsigned splitmix64(longint unsigned z);
        z = z + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    task automatic uniform(output real u);   // in (0, 1)
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        u = (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;  // 2^53
    endtask

    task automatic gauss_pair(output real g1, output real g2);
        real u1, u2, r;
        uniform(u1);
        uniform(u2);
        r = $sqrt(-2.0 * $ln(u1));
        g1 = r * $cos(TWO_PI * u2);
        g2 = r * $sin(TWO_PI * u2);
    endtask

    // ---- parameter file
    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    function automatic string trim(string s);
        int i, j;
        i = 0;
        j = s.len() - 1;
        while (i <= j && is_space(s.getc(i))) i++;
        while (j >= i && is_space(s.getc(j))) j--;
        return (i > j) ? "" : s.substr(i, j);
    endfunction

    // a decimal number: [+-] digits [. digits] [(e|E) [+-] digits], at least one mantissa digit
    function automatic bit is_number(string s);
        int i, n, digits, edigits;
        n = s.len();
        i = 0;
        digits = 0;
        edigits = 0;
        if (i < n && (s.getc(i) == "+" || s.getc(i) == "-")) i++;
        while (i < n && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; digits++; end
        if (i < n && s.getc(i) == ".") begin
            i++;
            while (i < n && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < n && (s.getc(i) == "e" || s.getc(i) == "E")) begin
            i++;
            if (i < n && (s.getc(i) == "+" || s.getc(i) == "-")) i++;
            while (i < n && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; edigits++; end
            if (edigits == 0) return 1'b0;
        end
        return i == n;
    endfunction

    function automatic void need(bit ok, string name, real v, string why);
        if (!ok) $fatal(1, "sdm_model: parameter %s = %g: %s", name, v, why);
    endfunction

    initial begin : load
        string path, line, name, val;
        string names[30];
        bit seen[30];
        int fd, eq, hash, lineno, nread, idx;
        real v;
        longint unsigned seed_arg;
        names = '{"b1", "gr", "c1", "b2", "eps1", "eps2", "a1_db", "a1_min_db", "a2_db",
                  "a2_min_db", "sr1", "tau1", "sr2", "tau2", "tw", "vos", "temp_k", "cs1", "cg",
                  "cint1", "cs2", "cdac2", "cd", "cint2", "sn1", "sn2", "clip1", "clip2",
                  "noise", "seed"};
        v1 = 0.0;
        v2 = 0.0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "sdm_model: no +params=FILE given");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "sdm_model: can't read the parameter file %s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            nread = $fgets(line, fd);
            if (nread == 0) break;
            lineno++;
            hash = -1;
            for (int i = 0; i < line.len(); i++) if (line.getc(i) == "#") begin hash = i; break; end
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);
            line = trim(line);
            if (line.len() == 0) continue;
            eq = -1;
            for (int i = 0; i < line.len(); i++) if (line.getc(i) == "=") begin eq = i; break; end
            if (eq <= 0 || eq == line.len() - 1)
                $fatal(1, "sdm_model: %s:%0d: not `name = value`: %s", path, lineno, line);
            name = trim(line.substr(0, eq - 1));
            val = trim(line.substr(eq + 1, line.len() - 1));
            if (!is_number(val))
                $fatal(1, "sdm_model: %s:%0d: value of %s is not a number: '%s'", path, lineno, name, val);
            idx = -1;
            foreach (names[i]) if (names[i] == name) idx = i;
            if (idx < 0) $fatal(1, "sdm_model: %s:%0d: unknown parameter '%s'", path, lineno, name);
            if (seen[idx]) $fatal(1, "sdm_model: %s:%0d: %s given twice", path, lineno, name);
            seen[idx] = 1'b1;
            v = val.atoreal();
            case (name)
                "b1": b1 = v;           "gr": gr = v;           "c1": c1 = v;
                "b2": b2 = v;           "eps1": eps1 = v;       "eps2": eps2 = v;
                "a1_db": a1_db = v;     "a1_min_db": a1_min_db = v;
                "a2_db": a2_db = v;     "a2_min_db": a2_min_db = v;
                "sr1": sr1 = v;         "tau1": tau1 = v;       "sr2": sr2 = v;
                "tau2": tau2 = v;       "tw": tw = v;           "vos": vos = v;
                "temp_k": temp_k = v;   "cs1": cs1 = v;         "cg": cg = v;
                "cint1": cint1 = v;     "cs2": cs2 = v;         "cdac2": cdac2 = v;
                "cd": cd = v;           "cint2": cint2 = v;     "sn1": sn1 = v;
                "sn2": sn2 = v;         "clip1": clip1 = v;     "clip2": clip2 = v;
                "noise": begin
                    need(v == 0.0 || v == 1.0, name, v, "must be 0 or 1");
                    noise = int'(v);
                end
                "seed": begin
                    need(v >= 0.0 && v < 9.0e15 && v == $floor(v), name, v, "must be a whole number >= 0");
                    seed = longint'(v);
                end
                default: ;   // not reached: the name was found in names
            endcase
        end
        $fclose(fd);
        foreach (names[i])
            if (!seen[i]) $fatal(1, "sdm_model: %s: parameter %s missing", path, names[i]);

        need(b1 > 0.0, "b1", b1, "must be > 0");
        need(c1 > 0.0, "c1", c1, "must be > 0");
        need(b2 > 0.0, "b2", b2, "must be > 0");
        need(a1_min_db <= a1_db, "a1_min_db", a1_min_db, "the least gain exceeds a1_db");
        need(a2_min_db <= a2_db, "a2_min_db", a2_min_db, "the least gain exceeds a2_db");
        need(sr1 > 0.0, "sr1", sr1, "must be > 0");
        need(sr2 > 0.0, "sr2", sr2, "must be > 0");
        need(tau1 > 0.0, "tau1", tau1, "must be > 0");
        need(tau2 > 0.0, "tau2", tau2, "must be > 0");
        need(tw > 0.0, "tw", tw, "must be > 0");
        need(temp_k > 0.0, "temp_k", temp_k, "must be > 0");
        need(cs1 > 0.0 && cg > 0.0 && cint1 > 0.0, "cs1/cg/cint1", cs1, "capacitances must be > 0");
        need(cs2 > 0.0 && cdac2 > 0.0 && cd > 0.0 && cint2 > 0.0, "cs2/cdac2/cd/cint2", cs2,
             "capacitances must be > 0");
        need(sn1 >= 0.0, "sn1", sn1, "must be >= 0");
        need(sn2 >= 0.0, "sn2", sn2, "must be >= 0");
        need(clip1 > 0.0, "clip1", clip1, "must be > 0");
        need(clip2 > 0.0, "clip2", clip2, "must be > 0");
        if ($value$plusargs("seed=%d", seed_arg)) seed = seed_arg;

        kin1 = b1 + gr;
        kin2 = c1 + b2 + eps2;
        ia1_0 = $pow(10.0, -a1_db / 20.0);
        ia1_min = $pow(10.0, -a1_min_db / 20.0);
        ia2_0 = $pow(10.0, -a2_db / 20.0);
        ia2_min = $pow(10.0, -a2_min_db / 20.0);
        sig1 = $sqrt(4.0 * K_B * temp_k * (cs1 + cg) / (cint1 * cint1) + kin1 * kin1 * sn1 / (4.0 * tau1));
        sig2 = $sqrt(4.0 * K_B * temp_k * (cs2 + cdac2 + cd) / (cint2 * cint2) + kin2 * kin2 * sn2 / (4.0 * tau2));
        rng = splitmix64(seed);
        if (rng == 0) rng = 64'h9E3779B97F4A7C15;
        if (noise != 0)
            $display("sdm_model: %s: noise ON, an ESTIMATE (kT/C + OTA white noise, computed): sigma_v1 = %.3e V, sigma_v2 = %.3e V a cycle, seed %0d",
                     path, sig1, sig2, seed);
        else
            $display("sdm_model: %s: noise off", path);
    end
endmodule
