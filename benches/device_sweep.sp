sg13_lv off-current against length and width

* SUPPLIES
vdd vdd 0 {vdd}

* CIRCUIT
* Each NMOS has gate, source and bulk at 0 V and its drain at vdd, and each PMOS the
* mirror image. A zero-volt source reads the NMOS drain current (junction and gate-drain
* current included) and the PMOS source current (channel only).
.subckt noff d w=0.15u l=0.13u
vsense d dx 0
xm dx 0 0 0 sg13_lv_nmos w={w} l={l}
.ends
.subckt poff s w=0.15u l=0.13u
vsense s sx 0
xm 0 s sx s sg13_lv_pmos w={w} l={l}
.ends

xn_w015_l013 vdd noff w=0.15u l=0.13u
xn_w015_l018 vdd noff w=0.15u l=0.18u
xn_w015_l025 vdd noff w=0.15u l=0.25u
xn_w015_l035 vdd noff w=0.15u l=0.35u
xn_w015_l050 vdd noff w=0.15u l=0.5u
xn_w015_l100 vdd noff w=0.15u l=1u
xn_w015_l200 vdd noff w=0.15u l=2u
xn_w030_l013 vdd noff w=0.3u l=0.13u
xn_w100_l013 vdd noff w=1u l=0.13u

xp_w015_l013 vdd poff w=0.15u l=0.13u
xp_w015_l018 vdd poff w=0.15u l=0.18u
xp_w015_l025 vdd poff w=0.15u l=0.25u
xp_w015_l035 vdd poff w=0.15u l=0.35u
xp_w015_l050 vdd poff w=0.15u l=0.5u
xp_w015_l100 vdd poff w=0.15u l=1u
xp_w015_l200 vdd poff w=0.15u l=2u
xp_w030_l013 vdd poff w=0.3u l=0.13u
xp_w100_l013 vdd poff w=1u l=0.13u

* ANALYSIS
.control
op
* MEASURES
let ioff = abs(v.xn_w015_l013.vsense#branch) * 1e9
echo "ioff_n_w015_l013_na = $&ioff"
let ioff = abs(v.xn_w015_l018.vsense#branch) * 1e9
echo "ioff_n_w015_l018_na = $&ioff"
let ioff = abs(v.xn_w015_l025.vsense#branch) * 1e9
echo "ioff_n_w015_l025_na = $&ioff"
let ioff = abs(v.xn_w015_l035.vsense#branch) * 1e9
echo "ioff_n_w015_l035_na = $&ioff"
let ioff = abs(v.xn_w015_l050.vsense#branch) * 1e9
echo "ioff_n_w015_l050_na = $&ioff"
let ioff = abs(v.xn_w015_l100.vsense#branch) * 1e9
echo "ioff_n_w015_l100_na = $&ioff"
let ioff = abs(v.xn_w015_l200.vsense#branch) * 1e9
echo "ioff_n_w015_l200_na = $&ioff"
let ioff = abs(v.xn_w030_l013.vsense#branch) * 1e9
echo "ioff_n_w030_l013_na = $&ioff"
let ioff = abs(v.xn_w100_l013.vsense#branch) * 1e9
echo "ioff_n_w100_l013_na = $&ioff"
let ioff = abs(v.xp_w015_l013.vsense#branch) * 1e9
echo "ioff_p_w015_l013_na = $&ioff"
let ioff = abs(v.xp_w015_l018.vsense#branch) * 1e9
echo "ioff_p_w015_l018_na = $&ioff"
let ioff = abs(v.xp_w015_l025.vsense#branch) * 1e9
echo "ioff_p_w015_l025_na = $&ioff"
let ioff = abs(v.xp_w015_l035.vsense#branch) * 1e9
echo "ioff_p_w015_l035_na = $&ioff"
let ioff = abs(v.xp_w015_l050.vsense#branch) * 1e9
echo "ioff_p_w015_l050_na = $&ioff"
let ioff = abs(v.xp_w015_l100.vsense#branch) * 1e9
echo "ioff_p_w015_l100_na = $&ioff"
let ioff = abs(v.xp_w015_l200.vsense#branch) * 1e9
echo "ioff_p_w015_l200_na = $&ioff"
let ioff = abs(v.xp_w030_l013.vsense#branch) * 1e9
echo "ioff_p_w030_l013_na = $&ioff"
let ioff = abs(v.xp_w100_l013.vsense#branch) * 1e9
echo "ioff_p_w100_l013_na = $&ioff"
.endc
.end
