caparray alone: each capacitor's plate-to-plate capacitance (post: f0 and Q of those ratios)
* Every pin is held at 0 V by its own source. For each capacitor in turn the bottom plate is driven
* with 1 V AC at 100 kHz and the current into its own top plate's source gives C = Im(I) / (2 pi f):
* the capacitance between its two plates, with every coupling to the other pins (grounded, as the
* virtual grounds and driven nodes are for the charge they pass) left out. signoff supplies caparray
* (the extracted netlist, build/extracted/caparray.spice, or the schematic) and the corner's models.
* The dummies' net dum (also the substrate under the array) is held at 0 V, as the parent ties it
* to vss.
* Prints cap_NAME_HALF in fF; meas/caparray.py turns each half's set into f0 and Q with the
* charge equations of meas/capacitors.py.
.param vdd=1.2
xdut ca_p_t ca_p_b ca_n_t ca_n_b cb_p_t cb_p_b cb_n_t cb_n_b c1_p_t c1_p_b c1_n_t c1_n_b c3_p_t c3_p_b c3_n_t c3_n_b c4_p_t c4_p_b c4_n_t c4_n_b c5_p_t c5_p_b c5_n_t c5_n_b cf_p_t cf_p_b cf_n_t cf_n_b 0 caparray
vca_p_t ca_p_t 0 dc 0 ac 0
vca_p_b ca_p_b 0 dc 0 ac 0
vca_n_t ca_n_t 0 dc 0 ac 0
vca_n_b ca_n_b 0 dc 0 ac 0
vcb_p_t cb_p_t 0 dc 0 ac 0
vcb_p_b cb_p_b 0 dc 0 ac 0
vcb_n_t cb_n_t 0 dc 0 ac 0
vcb_n_b cb_n_b 0 dc 0 ac 0
vc1_p_t c1_p_t 0 dc 0 ac 0
vc1_p_b c1_p_b 0 dc 0 ac 0
vc1_n_t c1_n_t 0 dc 0 ac 0
vc1_n_b c1_n_b 0 dc 0 ac 0
vc3_p_t c3_p_t 0 dc 0 ac 0
vc3_p_b c3_p_b 0 dc 0 ac 0
vc3_n_t c3_n_t 0 dc 0 ac 0
vc3_n_b c3_n_b 0 dc 0 ac 0
vc4_p_t c4_p_t 0 dc 0 ac 0
vc4_p_b c4_p_b 0 dc 0 ac 0
vc4_n_t c4_n_t 0 dc 0 ac 0
vc4_n_b c4_n_b 0 dc 0 ac 0
vc5_p_t c5_p_t 0 dc 0 ac 0
vc5_p_b c5_p_b 0 dc 0 ac 0
vc5_n_t c5_n_t 0 dc 0 ac 0
vc5_n_b c5_n_b 0 dc 0 ac 0
vcf_p_t cf_p_t 0 dc 0 ac 0
vcf_p_b cf_p_b 0 dc 0 ac 0
vcf_n_t cf_n_t 0 dc 0 ac 0
vcf_n_b cf_n_b 0 dc 0 ac 0
.control
set num_threads=1
foreach cap ca_p cb_p c1_p c3_p c4_p c5_p cf_p ca_n cb_n c1_n c3_n c4_n c5_n cf_n
  alter @v{$cap}_b[acmag] = 1
  ac lin 1 100k 100k
  let c_ff = imag(i(v{$cap}_t)) / (2 * pi * 100e3) * 1e15
  echo "cap_$cap = $&c_ff"
  alter @v{$cap}_b[acmag] = 0
  destroy all
end
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc
.end
