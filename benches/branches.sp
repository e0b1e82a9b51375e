vco24 tuning-branch quality factors at 24 GHz
* ----------------------------------------------------------------------------
* branches.sp   Q of the varactor and band branches
* ----------------------------------------------------------------------------
* vco24_tune alone, driven differentially at 24 GHz, the tank's DC level set
* through large inductors from a source at the nominal vb1 (1.12 V), the
* level that vco24_bias gives at tt. Each branch's admittance is its
* capacitor's current over the tank voltage of that side; the current is
* read across the 55 mohm series resistor inside the kit's cap_cmim, since
* ngspice keeps no device currents in an .ac.

.include ../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2
.param vb1_level=1.12 band_level=0

vdig   vdig_s  0 {vdd_dig}
rdig   vdig_s  vdd_dig 0.5
vb1    vb1_s   0 {vb1_level}
rb1    vb1_s   vb1 10
vtn    vtune   0 0
vband  band_q  0 {band_level*vdd_dig}
lbp    vb1     tank_p 1u
lbn    vb1     tank_n 1u
idrive tank_n  tank_p dc 0 ac 1

xtune  tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

.control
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
