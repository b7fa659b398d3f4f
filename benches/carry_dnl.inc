* carry figures from the delays at codes 30 to 33 (vectors rise and fall, ps)

.control
* carry step in local LSBs less one, the edge further from zero
* A delay vector that is missing leaves its step at -1, so the check below stops the bench.
let lsb_r = -1
let lsb_f = -1
let lsb_r = (rise[1] - rise[0] + rise[3] - rise[2]) / 2
let lsb_f = (fall[1] - fall[0] + fall[3] - fall[2]) / 2
if lsb_r <= 0 | lsb_f <= 0
  echo "ERROR: the steps beside the carry do not rise (rise $&lsb_r ps, fall $&lsb_f ps)"
  quit 1
end
let dnl_r = (rise[2] - rise[1]) / lsb_r - 1
let dnl_f = (fall[2] - fall[1]) / lsb_f - 1
let dnl = dnl_r
if abs(dnl_f) > abs(dnl_r)
  let dnl = dnl_f
end

echo "carry_lsb_rise_ps = $&lsb_r"
echo "carry_lsb_fall_ps = $&lsb_f"
echo "carry_dnl_rise_lsb = $&dnl_r"
echo "carry_dnl_fall_lsb = $&dnl_f"
echo "carry_dnl_lsb = $&dnl"
.endc
