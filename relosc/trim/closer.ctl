* ============================================================================
* closer.ctl    Keeps whichever of two measured codes is nearer the target
* ============================================================================
* Reads code_a, freq_a, code_b, freq_b, writes code_keep and freq_keep. On a
* tie the first code stands.
let code_keep = code_a
let freq_keep = freq_a
if abs(freq_b - trim_target) < abs(freq_a - trim_target)
  let code_keep = code_b
  let freq_keep = freq_b
end
