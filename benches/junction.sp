ptat junctions: supply swept up and down with the mirror gates and cascodes tied to either rail
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/xschem/ptat.spice

.param vdd=3.3
.csparam vtop={vdd}

vsup VDD 0 {vdd}

* one copy of the cell per gate case, named PG rail then PCAS rail
xlow_low VDD 0 pg1 pcas1 vam1 vb1 vptat1 ibias1 ptat
xlow_high VDD 0 pg2 pcas2 vam2 vb2 vptat2 ibias2 ptat
xhigh_low VDD 0 pg3 pcas3 vam3 vb3 vptat3 ibias3 ptat
xhigh_high VDD 0 pg4 pcas4 vam4 vb4 vptat4 ibias4 ptat

* gate ties through 10 kohm of rppd
xrpg1 pg1 0 0 rppd w=0.5u l=19u m=1 b=0
xrpcas1 pcas1 0 0 rppd w=0.5u l=19u m=1 b=0
xrpg2 pg2 0 0 rppd w=0.5u l=19u m=1 b=0
xrpcas2 pcas2 VDD 0 rppd w=0.5u l=19u m=1 b=0
xrpg3 pg3 VDD 0 rppd w=0.5u l=19u m=1 b=0
xrpcas3 pcas3 0 0 rppd w=0.5u l=19u m=1 b=0
xrpg4 pg4 VDD 0 rppd w=0.5u l=19u m=1 b=0
xrpcas4 pcas4 VDD 0 rppd w=0.5u l=19u m=1 b=0

* bias cell input
xmbias1 ibias1 ibias1 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
xmbias2 ibias2 ibias2 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
xmbias3 ibias3 ibias3 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
xmbias4 ibias4 ibias4 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1

.control
save v(xlow_low.va) v(xlow_low.q2) v(xlow_high.va) v(xlow_high.q2)
+ v(xhigh_low.va) v(xhigh_low.q2) v(xhigh_high.va) v(xhigh_high.q2)
set be = 0
set bc = 0
set cs = 0

* Q1 units have base and collector on VA, Q2 units on q2, and both emitter and substrate on VSS
* (node 0), so each junction is read from those nets
foreach direction 1 -1
  let start = vtop * (1 - $direction) / 2
  let stop = vtop * (1 + $direction) / 2
  let increment = $direction * vtop / 150
  dc vsup $&start $&stop $&increment
  foreach case xlow_low xlow_high xhigh_low xhigh_high
    foreach node va q2
      let base = v({$case}.{$node})
      let collector = v({$case}.{$node})
      let be_peak = max($be, vecmax(abs(base)))
      let bc_peak = max($bc, vecmax(abs(base - collector)))
      let cs_peak = max($cs, vecmax(abs(collector)))
      set be = "$&be_peak"
      set bc = "$&bc_peak"
      set cs = "$&cs_peak"
    end
  end
end

let vbe_max_v = $be
let vbc_max_v = $bc
let vcs_max_v = $cs
let vmax_v = max(max(vbe_max_v, vbc_max_v), vcs_max_v)
print vbe_max_v vbc_max_v vcs_max_v vmax_v
rusage time
.endc
.end
