* Two-stage sense amplifier

* Bit-line pair, as MatchedPair draws it for the existing cell
.subckt pair_nmos_w1000_l400_f4_c1_abba_d1 DA GA DB GB S B
XA DA GA S B sg13_lv_nmos w=4u l=0.4u ng=4
XB DB GB S B sg13_lv_nmos w=4u l=0.4u ng=4
XDUMMY0 S S S B sg13_lv_nmos w=1u l=0.4u ng=1
XDUMMY1 S S S B sg13_lv_nmos w=1u l=0.4u ng=1
.ends pair_nmos_w1000_l400_f4_c1_abba_d1

* Reference pair, as MatchedPair draws it for the existing cell
.subckt pair_nmos_w150_l400_f4_c1_abba_d1 DA GA DB GB S B
XA DA GA S B sg13_lv_nmos w=0.6u l=0.4u ng=4
XB DB GB S B sg13_lv_nmos w=0.6u l=0.4u ng=4
XDUMMY0 S S S B sg13_lv_nmos w=0.15u l=0.4u ng=1
XDUMMY1 S S S B sg13_lv_nmos w=0.15u l=0.4u ng=1
.ends pair_nmos_w150_l400_f4_c1_abba_d1

.subckt sense_amp BL BLB D DB SE DOUT VDD VSS

* Integrate on X and Y, reset high while SE is low
XTAIL T SE VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XINPUT X BL Y BLB T VSS pair_nmos_w1000_l400_f4_c1_abba_d1
XREFERENCE X D Y DB T VSS pair_nmos_w150_l400_f4_c1_abba_d1
XRESETX X SE VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XRESETY Y SE VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1

* Enable the latch's tail one inverter after SE
XENABLEP SEB SE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XENABLEN SEB SE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTAIL2 T2 SEB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=6

* Latch P against Q, each held low while its release NMOS sees X or Y high
* The release NMOS are long and the latch PMOS wide, so that P and Q part
* while X and Y still stand near 0.9 V, where the pairs still amplify.
XRELEASEP P X VSS VSS sg13_lv_nmos w=2u l=0.4u ng=1
XRELEASEQ Q Y VSS VSS sg13_lv_nmos w=2u l=0.4u ng=1
XLATCHPP P Q T2 VDD sg13_lv_pmos w=3u l=0.2u ng=1
XLATCHPQ Q P T2 VDD sg13_lv_pmos w=3u l=0.2u ng=1
XLATCHNP P Q VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1
XLATCHNQ Q P VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1

* Invert P and Q to A and B, which stand high in reset
XOUTPA A P VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XOUTNA A P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOUTPB B Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XOUTNB B Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Hold the decision on DOUT, as in the existing cell
XDOUTP10 S A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDOUTP11 PBMID S VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDOUTP12 QB DOUT PBMID VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDOUTN10 S A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDOUTN11 QB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDOUTN12 QB DOUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDOUTP20 DOUT QB PMID VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDOUTP21 PMID R VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDOUTP22 R B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDOUTN20 DOUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDOUTN21 DOUT R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDOUTN22 R B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sense_amp
