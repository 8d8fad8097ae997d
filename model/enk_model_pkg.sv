`timescale 1ns / 1ps

package enk_model_pkg;

  typedef struct {
    real vr_v;
    real voc_v;
    real cp_f;
    real freq_hz;
    real l_h;
    real clock_hz;
    real r_loop_ohm;
    real r_switch_ohm;
    real v_body_v;
    real v_clamp_v;
    real nvc_drop_v;
    real nvc_current_a;
    real ad_threshold_v;
    real ad_off_delay_us;
    real pzp_trip_v;
    real pzp_kick_ohm;
    real zc_delay_ns;
    real zc_offset_v;
    bit  zc_sign_positive;
    bit  zc_sign_negative;
    real control_ua;
    real idle_leak_na;
  } enk_params_t;

  function automatic bit is_number(string text);
    real value;
    if (text.len() == 0)
      return 0;
    for (int index = 0; index < text.len(); index++)
      if (!(text[index] inside {["0":"9"], ".", "e", "E", "+", "-"}))
        return 0;
    return $sscanf(text, "%f", value) == 1;
  endfunction

  function automatic real number(string name, string text);
    real value;
    if (!is_number(text))
      $fatal(1, "parameter %s is not a number: '%s'", name, text);
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  function automatic real required(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing parameter %s", name);
    return number(name, text);
  endfunction

  function automatic real constant(string name, real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    return number(name, text);
  endfunction

  function automatic bit flag(string name);
    real value = required(name);
    if (value != 0.0 && value != 1.0)
      $fatal(1, "parameter %s must be 0 or 1, not %g", name, value);
    return value != 0.0;
  endfunction

  function automatic void positive(string name, real value);
    if (!(value > 0.0))
      $fatal(1, "parameter %s must be positive, not %g", name, value);
  endfunction

  function automatic void not_negative(string name, real value);
    if (value < 0.0)
      $fatal(1, "parameter %s must not be negative, not %g", name, value);
  endfunction

  function automatic enk_params_t read_params();
    enk_params_t params;

    // bench constants
    params.vr_v     = required("vr_v");
    params.voc_v    = constant("voc_v", 1.0);
    params.cp_f     = constant("cp_f", 100e-9);
    params.freq_hz  = constant("freq_hz", 100.0);
    params.l_h      = constant("l_h", 1e-3);
    params.clock_hz = constant("clock_hz", 1e6);

    // block bench figures
    params.r_loop_ohm       = required("r_loop_ohm");
    params.r_switch_ohm     = required("r_switch_ohm");
    params.v_body_v         = required("v_body_v");
    params.v_clamp_v        = required("v_clamp_v");
    params.nvc_drop_v       = required("nvc_drop_v");
    params.nvc_current_a    = required("nvc_current_a");
    params.ad_threshold_v   = required("ad_threshold_v");
    params.ad_off_delay_us  = required("ad_off_delay_us");
    params.pzp_trip_v       = required("pzp_trip_v");
    params.zc_delay_ns      = required("zc_delay_ns");
    params.zc_offset_v      = required("zc_offset_v");
    params.zc_sign_positive = flag("zc_sign_positive");
    params.zc_sign_negative = flag("zc_sign_negative");
    params.control_ua       = required("control_ua");
    params.idle_leak_na     = required("idle_leak_na");

    // whole-IP figure: the lift of PZP per ampere of clamp current, read from
    // a restart at the fast corner with Cp = 150 nF and Voc = 0.8 V
    params.pzp_kick_ohm = constant("pzp_kick_ohm", 150.0);

    // ranges
    positive("vr_v", params.vr_v);
    positive("voc_v", params.voc_v);
    positive("cp_f", params.cp_f);
    positive("freq_hz", params.freq_hz);
    positive("l_h", params.l_h);
    positive("clock_hz", params.clock_hz);
    positive("nvc_current_a", params.nvc_current_a);
    not_negative("r_loop_ohm", params.r_loop_ohm);
    not_negative("zc_delay_ns", params.zc_delay_ns);
    not_negative("control_ua", params.control_ua);
    not_negative("idle_leak_na", params.idle_leak_na);
    not_negative("pzp_kick_ohm", params.pzp_kick_ohm);
    return params;
  endfunction

endpackage
