* Two load strings to VCM: resistance of each with 0.1 V across it, and the ratio error between them
Vss vss 0 0
Vcm vcm 0 0.9
Vp outp 0 1.0
Vn outn 0 1.0

Xload outp outn vcm vss load_strings

.control
op
let r_p = 0.1 / -i(vp)
let r_n = 0.1 / -i(vn)
let r_p_k = r_p / 1000
let r_n_k = r_n / 1000
let ratio = (r_p / r_n - 1) * 100
echo "string_p_kohm = $&r_p_k"
echo "string_n_kohm = $&r_n_k"
echo "string_ratio_error_pct = $&ratio"
.endc
.end
