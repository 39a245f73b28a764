caparray alone: each plate's capacitance to every other pin (post: f0, Q and gain of the ratios and of the network)
* Every pin is held at 0 V by its own source. Each pin in turn is driven with 1 V AC at 100 kHz, and
* the current into every other pin's source gives their capacitance C = Im(I) / (2 pi f) (printed as
* `coupling DRIVEN OTHER fF` lines, which are no figures). A bottom plate's current into its own top
* plate is the capacitor itself, also printed as the figure cap_NAME_HALF (fF): the capacitance
* between its two plates, with every coupling to the other pins left out. signoff supplies caparray
* (the extracted netlist, build/extracted/caparray.spice, or the schematic) and the corner's models.
* The dummies' net dum (also the substrate under the array) is held at 0 V, as the parent ties it
* to vss: what a pin has to it is its total (the driven pin's own current) less its couplings.
* meas/caparray.py turns each half's plate-to-plate set into f0 and Q with the charge equations of
* meas/capacitors.py, and every coupling, joined to the nets that the parent (spice/integrators.spice,
* xarr) joins the pins to, into the figures of the whole network (R32).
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
set pins = ( ca_p_t ca_p_b ca_n_t ca_n_b cb_p_t cb_p_b cb_n_t cb_n_b c1_p_t c1_p_b c1_n_t c1_n_b c3_p_t c3_p_b c3_n_t c3_n_b c4_p_t c4_p_b c4_n_t c4_n_b c5_p_t c5_p_b c5_n_t c5_n_b cf_p_t cf_p_b cf_n_t cf_n_b )
foreach pin $pins
  alter @v{$pin}[acmag] = 1
  ac lin 1 100k 100k
  foreach other $pins
    let c_ff = imag(i(v{$other})) / (2 * pi * 100e3) * 1e15
    echo "coupling $pin $other $&c_ff"
  end
  alter @v{$pin}[acmag] = 0
  destroy all
end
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
