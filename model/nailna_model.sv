// ==============================================================================
// nailna_model.sv  real-number model of the nailna LNA
// ==============================================================================

`timescale 1ns/1ps

module nailna_model (
  input  logic en_a,          // analog enable from nailna_seq
  input  logic fc,            // fast-charge from nailna_seq
  input  real  freq_hz,       // frequency at which the figures are evaluated
  output real  gain_db,       // gain at freq_hz in the present bias state
  output real  gain_final_db, // steady-state gain at freq_hz
  output real  nf_db,         // steady-state noise figure at freq_hz
  output real  supply_ua      // supply current in the present state
);

  localparam real PI        = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T_SOURCE  = 290.0;
  localparam real FLOOR_DB  = -100.0;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  // circuit
  real temp_k, rs;
  real l_choke, r_choke, l_load, r_load_l, r_load, c_load;
  real c1, r_gate_bias, c_gate_bias, c_mixer;

  // devices, sums over one side's fingers: gm, gmb, gds and drain noise from
  // the operating point, the capacitance matrix between drain, gate and source
  // (bulk at ground), c[x][y] = Im(current into x per volt on y) / w, and the
  // loss matrix, whose entries add w^2 d[x][y] to the real part
  localparam int M1 = 0, M3 = 1, M5 = 2, MF = 3, DEVICES = 4;
  localparam int D = 0, G = 1, S = 2;
  real gm  [0:DEVICES-1];
  real gmb [0:DEVICES-1];
  real gds [0:DEVICES-1];
  real sid [0:DEVICES-1];
  real cap [0:DEVICES-1][0:2][0:2];
  real loss [0:DEVICES-1][0:2][0:2];
  real rg_m5;

  // sink and its enable switch
  real gm_ms, gmb_ms, gds_ms, c_dd_ms, sid_ms, gds_mw;

  // wiring: to ground, to the same side (cm) and to the other side (cx)
  localparam int NODES = 5;
  localparam int IN = 0, GP = 1, XP = 2, LP = 3, OUT = 4, NONE = -1;
  real cw [0:NODES-1];
  real cm [0:NODES-1][0:NODES-1];
  real cx [0:NODES-1][0:NODES-1];

  // power and wake-up
  real i_active_ua, i_pd_ua, tau_fc_ns, tau_slow_ns, delay_ns;

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  localparam int MAX_LINES = 200;
  string file_name [0:MAX_LINES-1];
  real   file_value [0:MAX_LINES-1];
  bit    file_used [0:MAX_LINES-1];
  int    file_lines = 0;
  bit    loaded = 0;

  task automatic read_params();
    string path, line, name, rest;
    int    handle, count, number;
    real   value;
    if (!$value$plusargs("nailna_params=%s", path))
      $fatal(1, "nailna_model: no +nailna_params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "nailna_model: cannot open %s", path);
    number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) continue;
      number++;
      while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == "\r"
                                || line[line.len()-1] == " "))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      rest  = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2 || value != value)
        $fatal(1, "nailna_model: %s line %0d unreadable: '%s'", path, number, line);
      for (int i = 0; i < file_lines; i++)
        if (file_name[i] == name)
          $fatal(1, "nailna_model: %s line %0d repeats %s", path, number, name);
      if (file_lines == MAX_LINES)
        $fatal(1, "nailna_model: %s has more than %0d parameters", path, MAX_LINES);
      file_name[file_lines]  = name;
      file_value[file_lines] = value;
      file_used[file_lines]  = 0;
      file_lines++;
    end
    $fclose(handle);
  endtask

  function automatic real param(input string name);
    for (int i = 0; i < file_lines; i++)
      if (file_name[i] == name) begin
        file_used[i] = 1;
        return file_value[i];
      end
    $fatal(1, "nailna_model: parameter %s missing", name);
    return 0.0;
  endfunction

  function automatic string node_name(input int node);
    case (node)
      IN:      return "inp";
      GP:      return "gp";
      XP:      return "xp";
      LP:      return "lp";
      default: return "out";
    endcase
  endfunction

  function automatic string device_name(input int device);
    case (device)
      M1:      return "m1";
      M3:      return "m3";
      M5:      return "m5";
      default: return "mf";
    endcase
  endfunction

  function automatic string terminal_name(input int terminal);
    case (terminal)
      D:       return "d";
      G:       return "g";
      default: return "s";
    endcase
  endfunction

  task automatic take_params();
    temp_k      = param("temp_k");
    rs          = param("rs");
    l_choke     = param("l_choke");
    r_choke     = param("r_choke");
    l_load      = param("l_load");
    r_load_l    = param("r_load_l");
    r_load      = param("r_load");
    c_load      = param("c_load");
    c1          = param("c1");
    r_gate_bias = param("r_gate_bias");
    c_gate_bias = param("c_gate_bias");
    c_mixer     = param("c_mixer");

    for (int m = 0; m < DEVICES; m++) begin
      gm[m]  = param({"gm_", device_name(m)});
      gmb[m] = param({"gmb_", device_name(m)});
      gds[m] = param({"gds_", device_name(m)});
      sid[m] = param({"sid_", device_name(m)});
      for (int x = D; x <= S; x++)
        for (int y = D; y <= S; y++) begin
          cap[m][x][y]  = param({"c_", terminal_name(x), terminal_name(y), "_", device_name(m)});
          loss[m][x][y] = param({"d_", terminal_name(x), terminal_name(y), "_", device_name(m)});
        end
    end
    rg_m5 = param("rg_m5");

    gm_ms   = param("gm_ms");
    gmb_ms  = param("gmb_ms");
    gds_ms  = param("gds_ms");
    c_dd_ms = param("c_dd_ms");
    sid_ms  = param("sid_ms");
    gds_mw  = param("gds_mw");

    for (int a = 0; a < NODES; a++) begin
      cw[a] = param({"cw_", node_name(a)});
      for (int b = 0; b < NODES; b++) begin
        cm[a][b] = 0.0;
        cx[a][b] = 0.0;
      end
    end
    for (int a = 0; a < NODES; a++)
      for (int b = a + 1; b < NODES; b++) begin
        cm[a][b] = param({"cm_", node_name(a), "_", node_name(b)});
        cx[a][b] = param({"cx_", node_name(a), "_", node_name(b)});
        cm[b][a] = cm[a][b];
        cx[b][a] = cx[a][b];
      end

    i_active_ua = param("i_active_ua");
    i_pd_ua     = param("i_pd_ua");
    tau_fc_ns   = param("tau_fc_ns");
    tau_slow_ns = param("tau_slow_ns");
    delay_ns    = param("delay_ns");

    for (int i = 0; i < file_lines; i++)
      if (!file_used[i])
        $fatal(1, "nailna_model: unknown parameter %s", file_name[i]);
    if (rs <= 0.0 || r_load <= 0.0 || r_gate_bias <= 0.0 || gds_mw <= 0.0
        || tau_fc_ns <= 0.0 || tau_slow_ns <= 0.0 || delay_ns < 0.0 || temp_k <= 0.0)
      $fatal(1, "nailna_model: rs, r_load, r_gate_bias, gds_mw, the time constants and temp_k must be positive");
  endtask

  // ----------------------------------------------------------------------------
  // Complex arithmetic
  // ----------------------------------------------------------------------------

  task automatic cdiv(input real ar, ai, br, bi, output real qr, qi);
    real d;
    d  = br * br + bi * bi;
    qr = (ar * br + ai * bi) / d;
    qi = (ai * br - ar * bi) / d;
  endtask

  // admittance of a series R and L
  task automatic series_rl(input real r, l, w, output real yr, yi);
    cdiv(1.0, 0.0, r, w * l, yr, yi);
  endtask

  // ----------------------------------------------------------------------------
  // Node equations of the differential half circuit
  // ----------------------------------------------------------------------------

  // In differential mode every node of the N side is the negative of its P
  // twin, so a branch from a P node to an N node reads as va + vb, and shared
  // bias lines and supplies are AC ground. Row a holds Kirchhoff's current law
  // at node a: the sum of the currents leaving it.
  real yr [0:NODES-1][0:NODES-1];
  real yi [0:NODES-1][0:NODES-1];

  task automatic conductance(input int a, b, input real g);
    yr[a][b] += g;
  endtask

  task automatic susceptance(input int a, b, input real c, input real w);
    yi[a][b] += w * c;
  endtask

  // capacitor from a to ground, between a and b, between a and the twin of b
  task automatic cap_ground(input int a, input real c, w);
    susceptance(a, a, c, w);
  endtask

  task automatic cap_between(input int a, b, input real c, w);
    susceptance(a, a, c, w);   susceptance(a, b, -c, w);
    susceptance(b, b, c, w);   susceptance(b, a, -c, w);
  endtask

  task automatic cap_across(input int a, b, input real c, w);
    susceptance(a, a, c, w);   susceptance(a, b, c, w);
    susceptance(b, b, c, w);   susceptance(b, a, c, w);
  endtask

  // Every device is written twice, as itself and as its twin on the other
  // side, and each pass writes only the rows of the terminals that land on P
  // nodes. Only the cancelling pair spans both sides: M5 (gate on GP, drain on
  // XN) writes the GP row, and its twin M6 (gate on GN, drain on XP) the XP row.
  int  node [0:2];
  int  sign [0:2];
  real cond [0:2][0:2];

  task automatic device(input int m, input int node_d, sign_d, node_g, sign_g,
                        input int node_s, sign_s, input real w);
    node[D] = node_d;  sign[D] = sign_d;
    node[G] = node_g;  sign[G] = sign_g;
    node[S] = node_s;  sign[S] = sign_s;

    // drain current gds vds + gm vgs + gmb vbs with the bulk at ground
    for (int y = D; y <= S; y++) cond[G][y] = 0.0;
    cond[D][D] = gds[m];
    cond[D][G] = gm[m];
    cond[D][S] = -(gm[m] + gmb[m] + gds[m]);
    for (int y = D; y <= S; y++) cond[S][y] = -cond[D][y];

    for (int pass = 1; pass >= -1; pass -= 2)
      for (int x = D; x <= S; x++)
        if (node[x] != NONE && sign[x] * pass > 0)
          for (int y = D; y <= S; y++)
            if (node[y] != NONE) begin
              yr[node[x]][node[y]] += sign[y] * pass * (cond[x][y] + w * w * loss[m][x][y]);
              yi[node[x]][node[y]] += sign[y] * pass * w * cap[m][x][y];
            end
  endtask

  task automatic build_matrix(input real w);
    real gsink, yl_r, yl_i, ych_r, ych_i;
    for (int a = 0; a < NODES; a++)
      for (int b = 0; b < NODES; b++) begin
        yr[a][b] = 0.0;
        yi[a][b] = 0.0;
      end

    // input node: source, choke with its loss, C1
    series_rl(r_choke, l_choke, w, ych_r, ych_i);
    conductance(IN, IN, 1.0 / rs + ych_r);
    yi[IN][IN] += ych_i;
    cap_between(IN, GP, c1, w);

    // core: M1 from INP to XP, M3 from XP to LP, the cancelling pair
    device(M1, XP, 1, NONE, 1, IN, 1, w);
    device(M3, LP, 1, NONE, 1, XP, 1, w);
    device(M5, XP, -1, GP, 1, NONE, 1, w);

    // M5 gate node: bias resistor to VBNC
    conductance(GP, GP, 1.0 / r_gate_bias);
    cap_ground(GP, c_gate_bias, w);

    // load node: rppd and inductor to VDD
    series_rl(r_load_l, l_load, w, yl_r, yl_i);
    conductance(LP, LP, 1.0 / r_load + yl_r);
    yi[LP][LP] += yl_i;
    cap_ground(LP, c_load, w);

    // buffer: follower from LP to OUT, sink degenerated by its switch, mixer
    device(MF, NONE, 1, LP, 1, OUT, 1, w);
    gsink = gds_ms * gds_mw / (gds_mw + gm_ms + gmb_ms + gds_ms);
    conductance(OUT, OUT, gsink);
    cap_ground(OUT, c_dd_ms + c_mixer, w);

    // extracted wiring
    for (int a = 0; a < NODES; a++) begin
      cap_ground(a, cw[a], w);
      for (int b = a + 1; b < NODES; b++) begin
        cap_between(a, b, cm[a][b], w);
        cap_across(a, b, cx[a][b], w);
      end
    end
  endtask

  // Solves Y v = e_plus - e_minus (NONE for ground) and returns v(OUT),
  // by Gaussian elimination with partial pivoting on a copy of Y.
  real mr [0:NODES-1][0:NODES-1];
  real mi [0:NODES-1][0:NODES-1];
  real br [0:NODES-1];
  real bi [0:NODES-1];
  real xr [0:NODES-1];
  real xi [0:NODES-1];

  task automatic response(input int plus, minus, output real vr, vi);
    real fr, fi, sr, si, big, size, tr, ti;
    int  pivot;
    for (int a = 0; a < NODES; a++) begin
      for (int b = 0; b < NODES; b++) begin
        mr[a][b] = yr[a][b];
        mi[a][b] = yi[a][b];
      end
      br[a] = (a == plus) ? 1.0 : 0.0;
      bi[a] = 0.0;
      if (a == minus) br[a] = -1.0;
    end

    for (int k = 0; k < NODES; k++) begin
      pivot = k;
      big   = 0.0;
      for (int a = k; a < NODES; a++) begin
        size = mr[a][k] * mr[a][k] + mi[a][k] * mi[a][k];
        if (size > big) begin
          big   = size;
          pivot = a;
        end
      end
      if (big == 0.0) $fatal(1, "nailna_model: singular node equations");
      if (pivot != k) begin
        for (int b = 0; b < NODES; b++) begin
          tr = mr[k][b];  mr[k][b] = mr[pivot][b];  mr[pivot][b] = tr;
          ti = mi[k][b];  mi[k][b] = mi[pivot][b];  mi[pivot][b] = ti;
        end
        tr = br[k];  br[k] = br[pivot];  br[pivot] = tr;
        ti = bi[k];  bi[k] = bi[pivot];  bi[pivot] = ti;
      end
      for (int a = k + 1; a < NODES; a++) begin
        cdiv(mr[a][k], mi[a][k], mr[k][k], mi[k][k], fr, fi);
        for (int b = k; b < NODES; b++) begin
          mr[a][b] -= fr * mr[k][b] - fi * mi[k][b];
          mi[a][b] -= fr * mi[k][b] + fi * mr[k][b];
        end
        br[a] -= fr * br[k] - fi * bi[k];
        bi[a] -= fr * bi[k] + fi * br[k];
      end
    end

    for (int k = NODES - 1; k >= 0; k--) begin
      sr = br[k];
      si = bi[k];
      for (int b = k + 1; b < NODES; b++) begin
        sr -= mr[k][b] * xr[b] - mi[k][b] * xi[b];
        si -= mr[k][b] * xi[b] + mi[k][b] * xr[b];
      end
      // Icarus 13 crashes when a task's output argument is an array element.
      cdiv(sr, si, mr[k][k], mi[k][k], tr, ti);
      xr[k] = tr;
      xi[k] = ti;
    end
    vr = xr[OUT];
    vi = xi[OUT];
  endtask

  // ----------------------------------------------------------------------------
  // Gain and noise figure
  // ----------------------------------------------------------------------------

  function automatic real power_gain(input real vr, vi);
    return vr * vr + vi * vi;
  endfunction

  // The source drives INP with Vs behind Rs, a Norton current Vs / Rs. The
  // differential output is 2 v(OUT) and the available voltage is Vs.
  task automatic steady_gain_db(input real f, output real result);
    real w, vr, vi, gain;
    w = 2.0 * PI * f;
    build_matrix(w);
    response(IN, NONE, vr, vi);
    gain = 2.0 * $sqrt(power_gain(vr, vi)) / rs;
    result = 20.0 * $log10(gain);
  endtask

  // Noise terms carried: the source, the chokes' loss, the channel noise of M1,
  // M3, M5, the followers and the sinks (the sinks reduced by their switch
  // degeneration), the gate resistance of M5, the rppd loads, the load
  // inductors' loss and the gate bias resistors. Induced gate noise, substrate
  // and junction resistors, the bias lines and flicker noise are left out.
  // Each term is a current injected into the half circuit. A source on one side
  // splits into equal differential and common-mode halves, and only the
  // differential half reaches the output, so every term weighs |H|^2 S.
  task automatic steady_nf_db(input real f, output real result);
    real w, kt, kt0, vr, vi, h2, source, total, yl_r, yl_i, ych_r, ych_i, sink;
    w   = 2.0 * PI * f;
    kt  = 4.0 * BOLTZMANN * temp_k;
    kt0 = 4.0 * BOLTZMANN * T_SOURCE;
    build_matrix(w);
    series_rl(r_choke, l_choke, w, ych_r, ych_i);
    series_rl(r_load_l, l_load, w, yl_r, yl_i);
    sink = gds_mw / (gds_mw + gm_ms + gmb_ms + gds_ms);

    response(IN, NONE, vr, vi);
    h2     = power_gain(vr, vi);
    source = h2 * kt0 / rs;
    total  = source;
    total += h2 * kt * r_choke * power_gain(ych_r, ych_i);

    response(XP, IN, vr, vi);
    total += power_gain(vr, vi) * sid[M1];

    // M6 channel, and its gate resistance through gm
    response(XP, NONE, vr, vi);
    h2     = power_gain(vr, vi);
    total += h2 * (sid[M5] + kt * rg_m5 * gm[M5] * gm[M5]);

    response(LP, XP, vr, vi);
    total += power_gain(vr, vi) * sid[M3];

    response(LP, NONE, vr, vi);
    h2     = power_gain(vr, vi);
    total += h2 * (kt / r_load + kt * r_load_l * power_gain(yl_r, yl_i));

    response(GP, NONE, vr, vi);
    total += power_gain(vr, vi) * kt / r_gate_bias;

    response(OUT, NONE, vr, vi);
    total += power_gain(vr, vi) * (sid[MF] + sid_ms * sink * sink);

    result = 10.0 * $log10(total / source);
  endtask

  // ----------------------------------------------------------------------------
  // Bias state
  // ----------------------------------------------------------------------------

  // settled is the fraction of the core's final bias current. After en_a
  // rises it stays at zero for delay_ns, then rises as a first-order lag with
  // tau_fc_ns while fc is high and tau_slow_ns after, and the power-down clamps
  // return it to zero with en_a low. The gain amplitude is taken in proportion
  // to it, which is slower than gm grows in strong inversion, so the model errs
  // towards a low gain during wake-up.
  real     settled   = 0.0;
  realtime last_time = 0.0;
  realtime rise_time = 0.0;
  bit      en_state  = 0;
  bit      fc_state  = 0;
  real     last_freq = -1.0;

  task automatic update();
    real     tau;
    realtime start;
    if (!loaded) return;
    if (en_state) begin
      start = rise_time + delay_ns;
      if (last_time > start) start = last_time;
      if ($realtime > start) begin
        tau     = fc_state ? tau_fc_ns : tau_slow_ns;
        settled = 1.0 - (1.0 - settled) * $exp(-($realtime - start) / tau);
      end
    end
    last_time = $realtime;
    if (!en_state && en_a === 1'b1) rise_time = $realtime;
    en_state = (en_a === 1'b1);
    fc_state = (fc === 1'b1);
    if (!en_state) settled = 0.0;

    if (freq_hz != last_freq) begin
      if (!(freq_hz > 0.0)) $fatal(1, "nailna_model: freq_hz must be positive, got %g", freq_hz);
      steady_gain_db(freq_hz, gain_final_db);
      steady_nf_db(freq_hz, nf_db);
      last_freq = freq_hz;
    end

    if (en_state && settled > 0.0)
      gain_db = gain_final_db + 20.0 * $log10(settled);
    else
      gain_db = FLOOR_DB;
    if (gain_db < FLOOR_DB) gain_db = FLOOR_DB;
    supply_ua = en_state ? i_pd_ua + (i_active_ua - i_pd_ua) * settled : i_pd_ua;
  endtask

  initial begin
    gain_db       = FLOOR_DB;
    gain_final_db = FLOOR_DB;
    nf_db         = 0.0;
    supply_ua     = 0.0;
    read_params();
    take_params();
    loaded = 1;
    update();
  end

  always #1 update();

  always @(en_a, fc, freq_hz) update();

endmodule
