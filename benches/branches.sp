vco24 tuning-branch quality factors at 24 GHz
* ----------------------------------------------------------------------------
* branches.sp   Q of the varactor and band branches
* ----------------------------------------------------------------------------
* vco24_tune alone, driven differentially at 24 GHz. Each branch's admittance
* is its capacitor's current over the tank voltage of that side; the current
* is read across the 55 mohm series resistor inside the kit's cap_cmim, since
* ngspice keeps no device currents in an .ac.

.include ../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2
.param band_level=0

vdig   vdig_s  0 {vdd_dig}
rdig   vdig_s  vdd_dig 0.5
vtn    vtune   0 0
vband  band_q  0 {band_level*vdd_dig}

* ---------------------------------------------------------------- centre tap
* The band switch's gate is driven from vb1, so the tap must move with the
* corner as it does in the macro. It comes from a copy of the bias cell's Q1
* replica, one emitter at 200 uA over 1.65 kohm, buffered.
irep   0       rep     200u
xqrep  rep     rep     rep_e   0 npn13G2 Nx=1
xrrep  rep_e   0       0       rppd w=1u l=6.1u
evb1   vb1_s   0       rep     0 1
rb1    vb1_s   vb1     10

* ---------------------------------------------------------------- tank drive
lbp    vb1     tank_p  1u
lbn    vb1     tank_n  1u
idrive tank_n  tank_p  dc 0 ac 1

xtune  tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

.control
op
let vb1_v = v(vb1)
echo "vb1_v = $&vb1_v"
destroy all
foreach band 0 1
  foreach vt 0 1.2
    set tag = v12
    if $vt = 0
      set tag = v0
    end
    alterparam band_level = $band
    reset
    alter vtn dc = $vt
    ac lin 1 24e9 24e9
    let yvar  = (v(tank_p) - v(xtune.xcc_p.1)) / 0.055 / v(tank_p)
    let yband = (v(tank_p) - v(xtune.xcb_p.1)) / 0.055 / v(tank_p)
    let qvar  = imag(yvar) / real(yvar)
    let qband = imag(yband) / real(yband)
    let cvar  = 1e15 * imag(yvar) / (2 * pi * 24e9)
    let cband = 1e15 * imag(yband) / (2 * pi * 24e9)
    echo "q_var_b{$band}_{$tag} = $&qvar"
    echo "q_band_b{$band}_{$tag} = $&qband"
    echo "c_var_b{$band}_{$tag}_ff = $&cvar"
    echo "c_band_b{$band}_{$tag}_ff = $&cband"
    destroy all
  end
end
.endc
.end
