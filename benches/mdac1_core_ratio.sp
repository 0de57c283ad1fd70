mdac1_core_ratio: stage-1 Cs to Cf ratio of the drawn core, wiring included
* ----------------------------------------------------------------------------
* mdac1_core_ratio.sp  Stage-1 capacitor ratio from charge division
* ----------------------------------------------------------------------------
* The core sits in its sampling phase with the OTA preset. A differential
* 1 MHz drive on the Cs bottom plates, then on the Cf bottom plates, sends
* its charge through the closed summing-node switches, so the ratio of the
* two differential summing-node voltages, each over its own drive, is Cs/Cf
* with every coupling of the drawn wiring. The switch resistance, the OTA
* input and the summing-node parasitic are the same in both and cancel.

* ----------------------------------------------------------------------------
* Supplies, references and common modes
* ----------------------------------------------------------------------------
Vsup   sup   0     {vdd}
Rsup   sup   sup1  0.2
Lsup   sup1  vdd   1n
Vrp    rp    0     0.8
Rrp    rp    rp1   5
Lrp    rp1   vrefp 1n
Vrn    rn    0     0.4
Rrn    rn    rn1   5
Lrn    rn1   vrefn 1n
Vcmi   cmi   0     0.3
Rcmi   cmi   vcmi  1k
Vocm   ocm   0     0.55
Rocm   ocm   vocm  50
Vss    vss   0     0

* Bias current as the reference's 10 uA output
Rib    vdd   ibias 70k

* ----------------------------------------------------------------------------
* Phases: sampling, preset held, DAC switches open
* ----------------------------------------------------------------------------
Vhi    hi    0     {vdd}
Rp1e   hi    p1e   50
Rp1eb  0     p1eb  50
Rp1    hi    p1    50
Rp1b   0     p1b   50
Rp2    0     p2    50
Rp2b   hi    p2b   50
Rpre   hi    pre   50
Rpreb  0     preb  50
Rdp    0     dp    50
Rdpb   hi    dpb   50
Rdn    0     dn    50
Rdnb   hi    dnb   50
Rdz    0     dz    50
Rdzb   hi    dzb   50

* ----------------------------------------------------------------------------
* Bottom-plate drive at the input common mode
* ----------------------------------------------------------------------------
Vcsp   sp    0     0.6 ac 0.5 0
Rcsp   sp    csp   50
Vcsn   sn    0     0.6 ac 0.5 180
Rcsn   sn    csn   50
Vcfp   fp    0     0.6 ac 0 0
Rcfp   fp    cfp   50
Vcfn   fn    0     0.6 ac 0 180
Rcfn   fn    cfn   50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut csp cfp csn cfn voutp voutn vrefp vrefn vcmi vocm ibias pre preb
+ p1 p1b p1e p1eb p2 p2b dp dpb dn dnb dz dzb vdd vss mdac1_core

.option reltol=1e-4 method=gear

.control
set num_threads=1
save xdut.sump xdut.sumn csp csn cfp cfn

* Cs drive
ac lin 1 1meg 1meg
let cs_drive = mag(v(csp) - v(csn))
let cs_division = mag(v(xdut.sumn) - v(xdut.sump)) / cs_drive
set cs_drive = "$&cs_drive"
set cs_division = "$&cs_division"

* Cf drive
alter vcsp acmag=0
alter vcsn acmag=0
alter vcfp acmag=0.5
alter vcfn acmag=0.5
ac lin 1 1meg 1meg
let cf_drive = mag(v(cfp) - v(cfn))
let cf_division = mag(v(xdut.sumn) - v(xdut.sump)) / cf_drive

let ratio = $cs_division / cf_division
let error_pct = abs(ratio - 1) * 100
echo "cs_drive_v = $cs_drive"
echo "cf_drive_v = $&cf_drive"
echo "cs_division = $cs_division"
echo "cf_division = $&cf_division"

* The row stays unmeasured unless both drives reach the plates in full
let drive_error = max(abs($cs_drive - 1), abs(cf_drive - 1))
if drive_error < 0.01
  echo "cs_cf_ratio = $&ratio"
  echo "cap_ratio_error_pct = $&error_pct"
else
  echo "bottom-plate drive off by $&drive_error V, ratio not judged"
end
.endc
.end
