* sg13_hv_nmos gm and gate capacitance against drain current, minimum length

.param cells=1 wcell=40u ngcell=8 vgsdc=1.0

vd d 0 dc 1.0 ac 0
vg g 0 dc {vgsdc} ac 1

* 40 um cell with 5 um fingers, repeated as in the ring
* junctions: as = ad = 0.19 um x W, ps = pd = W + ng x 0.38 um
xm d g 0 0 sg13_hv_nmos w={wcell} l=0.45u ng={ngcell} m={cells} as={0.19u*wcell} ad={0.19u*wcell} ps={wcell+ngcell*0.38u} pd={wcell+ngcell*0.38u}

.control
* widths of 40 to 640 um as cell arrays, then 640 um as one instance (the "single" rows)
foreach count 1 2 4 8 16 0
  if $count = 0
    alterparam cells = 1
    alterparam wcell = 640u
    alterparam ngcell = 128
    set tag = w640single
  else
    let width = 40*$count
    alterparam cells = $count
    alterparam wcell = 40u
    alterparam ngcell = 8
    set tag = w$&width
  end
  reset

  dc vg 0.3 3.3 0.005
  let idrain = -i(vd)
  set dcplot = $curplot

  foreach iu 1000 2000 3500 5000 7000
    setplot $dcplot
    meas dc vgs_at find v(g) when idrain={$iu}u
    set vgsv = $&vgs_at

    * gate driven: gm at 100 MHz, Cgg and the real part of Y21 at 2.44 GHz
    alter vg dc = $vgsv
    alter @vg[acmag] = 1
    alter @vd[acmag] = 0
    ac lin 3 100Meg 4.78G
    let y11 = -i(vg)
    let y21 = -i(vd)
    let gm = real(y21[0])
    let cgg = imag(y11[1])/(2*pi*2.44e9)
    let gm_ms = gm*1e3
    let gm_hf_ms = real(y21[1])*1e3
    let gm_id = gm/({$iu}u)
    let cgg_ff = cgg*1e15
    let ft_ghz = gm/(2*pi*cgg)/1e9
    echo "{$tag}_i{$iu}u_vgs_v = $vgsv"
    echo "{$tag}_i{$iu}u_gm_ms = $&gm_ms"
    echo "{$tag}_i{$iu}u_gm_hf_ms = $&gm_hf_ms"
    echo "{$tag}_i{$iu}u_gm_id = $&gm_id"
    echo "{$tag}_i{$iu}u_cgg_ff = $&cgg_ff"
    echo "{$tag}_i{$iu}u_ft_ghz = $&ft_ghz"

    * drain driven: Cgd, Cdd and gds
    alter @vg[acmag] = 0
    alter @vd[acmag] = 1
    ac lin 3 100Meg 4.78G
    let y12 = -i(vg)
    let y22 = -i(vd)
    let cgd_ff = -imag(y12[1])/(2*pi*2.44e9)*1e15
    let cdd_ff = imag(y22[1])/(2*pi*2.44e9)*1e15
    let gds_ms = real(y22[0])*1e3
    echo "{$tag}_i{$iu}u_cgd_ff = $&cgd_ff"
    echo "{$tag}_i{$iu}u_cdd_ff = $&cdd_ff"
    echo "{$tag}_i{$iu}u_gds_ms = $&gds_ms"
    alter vg dc = 1.0
  end
end
.endc

.end
