* ============================================================================
* pick.ctl    Trim code from the frequency at the mid code
* ============================================================================
* f is taken as proportional to base + code; the result is clipped to the
* trim's range. Reads freq_mid, writes code_pick.
let code_pick = floor((trim_base + trim_mid) * trim_target / freq_mid - trim_base + 0.5)
if code_pick < 0
  let code_pick = 0
end
if code_pick > trim_top
  let code_pick = trim_top
end
