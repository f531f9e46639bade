Leakage of the bit cells in standby

* Resolve currents of a few pA
.option abstol=1e-15

* Peer at the kit bit cell's sizes
.subckt kit_size_peer BL BLB WL VDD VSS
xpul Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xpur QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xpdl Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdr QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpgl BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpgr BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends kit_size_peer

vss vss 0 0
vwl wl 0 0

* Asymmetric cell in standby
vasym_zero_vdd asym_zero_vdd 0 {vdd}
vasym_zero_bl asym_zero_bl 0 {vdd}
vasym_zero_blb asym_zero_blb 0 {vdd}
xasym_zero asym_zero_bl asym_zero_blb wl asym_zero_vdd vss bitcell_asym
vasym_one_vdd asym_one_vdd 0 {vdd}
vasym_one_bl asym_one_bl 0 {vdd}
vasym_one_blb asym_one_blb 0 {vdd}
xasym_one asym_one_bl asym_one_blb wl asym_one_vdd vss bitcell_asym

* Symmetric reference in standby
vsym_zero_vdd sym_zero_vdd 0 {vdd}
vsym_zero_bl sym_zero_bl 0 {vdd}
vsym_zero_blb sym_zero_blb 0 {vdd}
xsym_zero sym_zero_bl sym_zero_blb wl sym_zero_vdd vss bitcell_sym
vsym_one_vdd sym_one_vdd 0 {vdd}
vsym_one_bl sym_one_bl 0 {vdd}
vsym_one_blb sym_one_blb 0 {vdd}
xsym_one sym_one_bl sym_one_blb wl sym_one_vdd vss bitcell_sym

* Peer in standby
vpeer_zero_vdd peer_zero_vdd 0 {vdd}
vpeer_zero_bl peer_zero_bl 0 {vdd}
vpeer_zero_blb peer_zero_blb 0 {vdd}
xpeer_zero peer_zero_bl peer_zero_blb wl peer_zero_vdd vss kit_size_peer
vpeer_one_vdd peer_one_vdd 0 {vdd}
vpeer_one_bl peer_one_bl 0 {vdd}
vpeer_one_blb peer_one_blb 0 {vdd}
xpeer_one peer_one_bl peer_one_blb wl peer_one_vdd vss kit_size_peer

* Both cells with BL low
vasym_zero_bllow_vdd asym_zero_bllow_vdd 0 {vdd}
vasym_zero_bllow_bl asym_zero_bllow_bl 0 0
vasym_zero_bllow_blb asym_zero_bllow_blb 0 {vdd}
xasym_zero_bllow asym_zero_bllow_bl asym_zero_bllow_blb wl asym_zero_bllow_vdd vss bitcell_asym
vasym_one_bllow_vdd asym_one_bllow_vdd 0 {vdd}
vasym_one_bllow_bl asym_one_bllow_bl 0 0
vasym_one_bllow_blb asym_one_bllow_blb 0 {vdd}
xasym_one_bllow asym_one_bllow_bl asym_one_bllow_blb wl asym_one_bllow_vdd vss bitcell_asym
vsym_zero_bllow_vdd sym_zero_bllow_vdd 0 {vdd}
vsym_zero_bllow_bl sym_zero_bllow_bl 0 0
vsym_zero_bllow_blb sym_zero_bllow_blb 0 {vdd}
xsym_zero_bllow sym_zero_bllow_bl sym_zero_bllow_blb wl sym_zero_bllow_vdd vss bitcell_sym
vsym_one_bllow_vdd sym_one_bllow_vdd 0 {vdd}
vsym_one_bllow_bl sym_one_bllow_bl 0 0
vsym_one_bllow_blb sym_one_bllow_blb 0 {vdd}
xsym_one_bllow sym_one_bllow_bl sym_one_bllow_blb wl sym_one_bllow_vdd vss bitcell_sym

* Set each stored state
.nodeset v(xasym_zero.q)=0 v(xasym_zero.qb)={vdd} v(xasym_one.q)={vdd} v(xasym_one.qb)=0
.nodeset v(xsym_zero.q)=0 v(xsym_zero.qb)={vdd} v(xsym_one.q)={vdd} v(xsym_one.qb)=0
.nodeset v(xpeer_zero.q)=0 v(xpeer_zero.qb)={vdd} v(xpeer_one.q)={vdd} v(xpeer_one.qb)=0
.nodeset v(xasym_zero_bllow.q)=0 v(xasym_zero_bllow.qb)={vdd} v(xasym_one_bllow.q)={vdd} v(xasym_one_bllow.qb)=0
.nodeset v(xsym_zero_bllow.q)=0 v(xsym_zero_bllow.qb)={vdd} v(xsym_one_bllow.q)={vdd} v(xsym_one_bllow.qb)=0
.ic v(xasym_zero.q)=0 v(xasym_zero.qb)={vdd} v(xasym_one.q)={vdd} v(xasym_one.qb)=0
.ic v(xsym_zero.q)=0 v(xsym_zero.qb)={vdd} v(xsym_one.q)={vdd} v(xsym_one.qb)=0
.ic v(xpeer_zero.q)=0 v(xpeer_zero.qb)={vdd} v(xpeer_one.q)={vdd} v(xpeer_one.qb)=0
.ic v(xasym_zero_bllow.q)=0 v(xasym_zero_bllow.qb)={vdd} v(xasym_one_bllow.q)={vdd} v(xasym_one_bllow.qb)=0
.ic v(xsym_zero_bllow.q)=0 v(xsym_zero_bllow.qb)={vdd} v(xsym_one_bllow.q)={vdd} v(xsym_one_bllow.qb)=0

.control
set noaskquit
op

* Check every stored state
let supply = v(asym_zero_vdd)
let half = supply/2
let lost = 0
foreach instance asym_zero sym_zero peer_zero asym_zero_bllow sym_zero_bllow
  let lost = lost + (v(x{$instance}.q) gt half) + (v(x{$instance}.qb) lt half)
end
foreach instance asym_one sym_one peer_one asym_one_bllow sym_one_bllow
  let lost = lost + (v(x{$instance}.q) lt half) + (v(x{$instance}.qb) gt half)
end

* Sum source power over VDD
foreach instance asym_zero asym_one sym_zero sym_one peer_zero peer_one asym_zero_bllow asym_one_bllow sym_zero_bllow sym_one_bllow
  let power_{$instance} = v({$instance}_vdd)*(-i(v{$instance}_vdd)) + v({$instance}_bl)*(-i(v{$instance}_bl)) + v({$instance}_blb)*(-i(v{$instance}_blb))
  let pa_{$instance} = power_{$instance}/supply*1e12
end

if lost gt 0
  echo "leakage: $&lost storage nodes left their state, so no figure is printed"
else
  let leak0_asym_pa = pa_asym_zero
  let leak1_asym_pa = pa_asym_one
  let leak0_sym_pa = pa_sym_zero
  let leak1_sym_pa = pa_sym_one
  let leak0_peer_pa = pa_peer_zero
  let leak1_peer_pa = pa_peer_one
  let ratio0 = leak0_asym_pa/leak0_sym_pa
  let ratio1 = leak1_asym_pa/leak1_sym_pa
  let ratio0_peer = leak0_asym_pa/leak0_peer_pa
  let ratio1_peer = leak1_asym_pa/leak1_peer_pa
  let leak0_bllow_asym_pa = pa_asym_zero_bllow
  let leak1_bllow_asym_pa = pa_asym_one_bllow
  let leak0_bllow_sym_pa = pa_sym_zero_bllow
  let leak1_bllow_sym_pa = pa_sym_one_bllow
  let ratio0_bllow = leak0_bllow_asym_pa/leak0_bllow_sym_pa
  let ratio1_bllow = leak1_bllow_asym_pa/leak1_bllow_sym_pa
  print leak0_asym_pa leak1_asym_pa leak0_sym_pa leak1_sym_pa
  print ratio0 ratio1
  print leak0_peer_pa leak1_peer_pa ratio0_peer ratio1_peer
  print leak0_bllow_asym_pa leak1_bllow_asym_pa leak0_bllow_sym_pa leak1_bllow_sym_pa
  print ratio0_bllow ratio1_bllow
end

* Average over a long transient
tran 10n 2u
let supply = v(asym_zero_vdd)
foreach instance asym_zero asym_one sym_zero sym_one peer_zero peer_one asym_zero_bllow asym_one_bllow sym_zero_bllow sym_one_bllow
  let power_{$instance} = v({$instance}_vdd)*(-i(v{$instance}_vdd)) + v({$instance}_bl)*(-i(v{$instance}_bl)) + v({$instance}_blb)*(-i(v{$instance}_blb))
  let current_{$instance} = power_{$instance}/supply
  meas tran average_{$instance} avg current_{$instance} from=1u to=2u
end

* Check every stored state at the end of the transient
let last = length(time) - 1
let half = supply[0]/2
let lost = 0
foreach instance asym_zero sym_zero peer_zero asym_zero_bllow sym_zero_bllow
  let lost = lost + (v(x{$instance}.q)[last] gt half) + (v(x{$instance}.qb)[last] lt half)
end
foreach instance asym_one sym_one peer_one asym_one_bllow sym_one_bllow
  let lost = lost + (v(x{$instance}.q)[last] lt half) + (v(x{$instance}.qb)[last] gt half)
end

if lost gt 0
  echo "leakage: $&lost storage nodes left their state in the transient, so no average is printed"
else
  let leak0_asym_tran_pa = average_asym_zero*1e12
  let leak1_asym_tran_pa = average_asym_one*1e12
  let leak0_sym_tran_pa = average_sym_zero*1e12
  let leak1_sym_tran_pa = average_sym_one*1e12
  let leak0_peer_tran_pa = average_peer_zero*1e12
  let leak1_peer_tran_pa = average_peer_one*1e12
  let leak0_bllow_asym_tran_pa = average_asym_zero_bllow*1e12
  let leak1_bllow_asym_tran_pa = average_asym_one_bllow*1e12
  let leak0_bllow_sym_tran_pa = average_sym_zero_bllow*1e12
  let leak1_bllow_sym_tran_pa = average_sym_one_bllow*1e12
  print leak0_asym_tran_pa leak1_asym_tran_pa leak0_sym_tran_pa leak1_sym_tran_pa
  print leak0_peer_tran_pa leak1_peer_tran_pa
  print leak0_bllow_asym_tran_pa leak1_bllow_asym_tran_pa leak0_bllow_sym_tran_pa leak1_bllow_sym_tran_pa
end
.endc
.end
