HANTO trim array steering switches: group currents and switch leakage at one process corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option gmin=1e-15 abstol=1e-15 method=gear reltol=1e-4

.include ../netlist/bias.spice
.include ../netlist/trim_array.spice

* NODE AND PAIR LEVELS
* sa and sb are held by meters at one level, which stands for the pair's drains. The array runs
* as operating points, with no comparator around it.
VNODE vsto 0 1.0
VSA sa 0 0.5
VSB sb 0 0.5

* ARRAY
XBIAS vsto 0 nbias pbias bias
XTRIM vsto 0 pbias sa sb te4 te3 te2 te1 te0 trim_mode trim_array
VT4 te4 0 0
VT3 te3 0 0
VT2 te2 0 0
VT1 te1 0 0
VT0 te0 0 0
VMODE trim_mode 0 0

* REFERENCE UNITS
* A P unit and a half unit with their drains held at the pair's level, as an ideal switch would
* leave them.
XREF unit_ref pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VREF unit_ref 0 0.5
XREFH1 half_mid pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XREFH2 half_ref pbias half_mid vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VREFH half_ref 0 0.5

.control
* CONTROL VARIABLES
let node_levels = vector(4)
let pair_levels = vector(4)
let node_levels[0] = 0.75
let pair_levels[0] = 0.35
let node_levels[1] = 0.75
let pair_levels[1] = 0.55
let node_levels[2] = 1.0
let pair_levels[2] = 0.70
let node_levels[3] = 1.3
let pair_levels[3] = 0.90
let point = 0
let vnode = 0
let vpair = 0
let side = 0
let bit = 0
let weight = 1
let code = 0
let empty = 0
let delivered = 0
let reference = 0
let ratio = 0
let group_node = 0
let headroom = 0
let worst = 1
let least_headroom = 10
let point_worst = 1
let point_headroom = 10
let empty_pa = 0
let delivered_pa = 0
let reference_pa = 0
let unit_pa = 0

* GROUP CURRENTS
* Each group is sent alone to the side under test and read against as many reference units.
* Group 5 stands for the half unit, read against the reference half unit. The side's current
* with no group on it (the switches' drain junctions) is read first and taken off, since it does
* not move with the code.
while point lt 4
  let vnode = node_levels[point]
  let vpair = pair_levels[point]
  let point_worst = 1
  let point_headroom = 10
  alter @vnode[dc] = vnode
  alter @vsa[dc] = vpair
  alter @vsb[dc] = vpair
  alter @vref[dc] = vpair
  alter @vrefh[dc] = vpair
  echo "node $&vnode V, pair $&vpair V"
  let side = 0
  while side lt 2
    alter @vt4[dc] = vnode*side
    alter @vt3[dc] = vnode*side
    alter @vt2[dc] = vnode*side
    alter @vt1[dc] = vnode*side
    alter @vt0[dc] = vnode*side
    alter @vmode[dc] = vnode*(1 - side)
    op
    let empty = (1 - side)*i(vsa) + side*i(vsb)
    let empty_pa = 1e12*empty
    echo "  side $&side (0 sa, 1 sb) with no group: $&empty_pa pA"
    destroy all

    let bit = 5
    while bit ge 0
      if bit eq 5
        let weight = 1
        let code = 31*side
        alter @vmode[dc] = vnode*side
      else
        let weight = 2^bit
        let code = weight + side*(31 - 2*weight)
        alter @vmode[dc] = vnode*(1 - side)
      end
      alter @vt4[dc] = vnode*(floor(code/16) - 2*floor(code/32))
      alter @vt3[dc] = vnode*(floor(code/8) - 2*floor(code/16))
      alter @vt2[dc] = vnode*(floor(code/4) - 2*floor(code/8))
      alter @vt1[dc] = vnode*(floor(code/2) - 2*floor(code/4))
      alter @vt0[dc] = vnode*(code - 2*floor(code/2))
      op
      let delivered = (1 - side)*i(vsa) + side*i(vsb)
      let reference = (bit eq 5)*i(vrefh) + (bit lt 5)*weight*i(vref)
      let ratio = (delivered - empty)/reference
      let group_node = (bit eq 5)*v(xtrim.uh) + (bit eq 4)*v(xtrim.u4) + (bit eq 3)*v(xtrim.u3) + (bit eq 2)*v(xtrim.u2) + (bit eq 1)*v(xtrim.u1) + (bit eq 0)*v(xtrim.u0)
      let headroom = vnode - group_node
      let delivered_pa = 1e12*delivered
      let reference_pa = 1e12*reference
      echo "  group $&bit to side $&side: $&delivered_pa pA against $&reference_pa pA, ratio $&ratio, unit headroom $&headroom V"
      if abs(ratio - 1) gt abs(point_worst - 1)
        let point_worst = ratio
      end
      if headroom lt point_headroom
        let point_headroom = headroom
      end
      destroy all
      let bit = bit - 1
    end
    let side = side + 1
  end
  echo "node $&vnode V, pair $&vpair V: worst group ratio $&point_worst, least unit headroom $&point_headroom V"
  if abs(point_worst - 1) gt abs(worst - 1)
    let worst = point_worst
  end
  if point_headroom lt least_headroom
    let least_headroom = point_headroom
  end
  let point = point + 1
end
echo "all levels: worst group ratio $&worst, least unit headroom $&least_headroom V"

* SWITCH CURRENTS
* Group 4 to sa (code 16, normal mode), so XSA4 is closed and XSB4 open. Gate current is what a
* closed switch would add to the side that it feeds, and the open switch's channel and GIDL
* currents reach the other side. The source junctions sit on the group's node, so their current
* joins the group.
let point = 2
while point lt 4
  let vnode = node_levels[point]
  let vpair = pair_levels[point]
  alter @vnode[dc] = vnode
  alter @vsa[dc] = vpair
  alter @vsb[dc] = vpair
  alter @vref[dc] = vpair
  alter @vrefh[dc] = vpair
  alter @vt4[dc] = vnode
  alter @vt3[dc] = 0
  alter @vt2[dc] = 0
  alter @vt1[dc] = 0
  alter @vt0[dc] = 0
  alter @vmode[dc] = 0
  op
  let unit_pa = 1e12*i(vref)
  let closed_gate_pa = 1e12*abs(@n.xtrim.xsa4.nsg13_hv_pmos[igs] + @n.xtrim.xsa4.nsg13_hv_pmos[igd] + @n.xtrim.xsa4.nsg13_hv_pmos[igb])
  let open_gate_pa = 1e12*abs(@n.xtrim.xsb4.nsg13_hv_pmos[igs] + @n.xtrim.xsb4.nsg13_hv_pmos[igd] + @n.xtrim.xsb4.nsg13_hv_pmos[igb])
  let open_channel_pa = 1e12*abs(@n.xtrim.xsb4.nsg13_hv_pmos[ids])
  let open_gidl_pa = 1e12*abs(@n.xtrim.xsb4.nsg13_hv_pmos[igidl])
  let source_junctions_pa = 1e12*abs(@n.xtrim.xsa4.nsg13_hv_pmos[ijs] + @n.xtrim.xsb4.nsg13_hv_pmos[ijs])
  let drain_junction_pa = 1e12*abs(@n.xtrim.xsb4.nsg13_hv_pmos[ijd])
  echo "switches at node $&vnode V, pair $&vpair V: unit $&unit_pa pA"
  echo "  closed switch gate $&closed_gate_pa pA, open switch gate $&open_gate_pa pA"
  echo "  open switch channel $&open_channel_pa pA, open switch GIDL $&open_gidl_pa pA"
  echo "  both source junctions $&source_junctions_pa pA, one drain junction $&drain_junction_pa pA"
  destroy all
  let point = point + 1
end
.endc
.end
