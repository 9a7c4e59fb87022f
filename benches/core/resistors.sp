R_in and R_ref of the drawn core at equal bias

Xcore iin ga_in gb_in nb_in vs_in ia_ref ga_ref gb_ref nb_ref vs_ref 0 la_core

* both strings from 0.8 V to 0.6 V with the devices idle
Vga_in ga_in 0 0.8
Vga_ref ga_ref 0 0.8
Vgb_in gb_in 0 0.6
Vgb_ref gb_ref 0 0.6
Viin iin 0 0
Vnb_in nb_in 0 0
Vvs_in vs_in 0 0
Via_ref ia_ref 0 0
Vnb_ref nb_ref 0 0
Vvs_ref vs_ref 0 0

.control
op
let r_in = 0.2 / i(Vgb_in)
let r_ref = 0.2 / i(Vgb_ref)
let r_in_mohm = r_in / 1e6
let r_ref_mohm = r_ref / 1e6
let ratio = r_in / r_ref
echo "r_in_mohm = $&r_in_mohm"
echo "r_ref_mohm = $&r_ref_mohm"
echo "ratio = $&ratio"
.endc

.end
