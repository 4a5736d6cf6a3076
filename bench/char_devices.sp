* gm/Id characterization of sky130_fd_pr__{n,p}fet_g5v0d10v5, one corner per run.
* Rendered by scripts/characterize.sh (@PDK_ROOT@, @CORNER@ = the kit's lib section).
* Reference devices W=10 nf=1, L=0.5, 1.0 and 2.0 (um). pfets are biased with source=bulk=0
* and negative gate/drain voltages, so one swept node g (= |Vgs|) drives both types.
* Output: tagged lines (PT, NZ, CDB, RON) on stdout, raw (not per W); the script converts.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.param wref=10 vds=1.65
* junction geometry as xschem's symbols default it: ad=as=W*0.29, pd=ps=2*(W+0.29)
.param ajn={wref*0.29} pjn={2*(wref+0.29)}
* and its diffusion squares, nrd = nrs = 0.29/W: the series resistance lowers the triode current
* by 11 % (Ron at W = 4, tt/27) and the saturation current by 2-3 %
.param nrsq={0.29/wref}

VG  g  0 DC 0.9 AC 1
EGP gp 0 g 0 -1
* gds copies: gate at the same DC but without AC, drain excited instead
VGD gd 0 DC 0.9
EGDP gdp 0 gd 0 -1

* --- main devices (gate AC 1): Id, op values, gm = Re(i_d), Cgg = Im(i_g)/w
.subckt dutn g dvolt L=0.5
Vgs g gi 0
Vds dvolt di 0
XM di gi 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={L} W={wref} nf=1 ad={ajn} as={ajn} pd={pjn} ps={pjn} nrd={nrsq} nrs={nrsq}
.ends
.subckt dutp g dvolt L=0.5
Vgs g gi 0
Vds dvolt di 0
XM di gi 0 0 sky130_fd_pr__pfet_g5v0d10v5 L={L} W={wref} nf=1 ad={ajn} as={ajn} pd={pjn} ps={pjn} nrd={nrsq} nrs={nrsq}
.ends
VDN dn 0 {vds}
VDP dp 0 {-vds}
XN1 g  dn dutn L=0.5
XN2 g  dn dutn L=1.0
XN3 g  dn dutn L=2.0
XP1 gp dp dutp L=0.5
XP2 gp dp dutp L=1.0
XP3 gp dp dutp L=2.0
* copies for .noise, each with its own drain source sensed by a CCVS: v(hX) = i_d * 1 ohm
HN1 hn1 0 VXN1 1
HN2 hn2 0 VXN2 1
HN3 hn3 0 VXN3 1
HP1 hp1 0 VXP1 1
HP2 hp2 0 VXP2 1
HP3 hp3 0 VXP3 1
VXN1 dn1 0 {vds}
VXN2 dn2 0 {vds}
VXN3 dn3 0 {vds}
VXP1 dp1 0 {-vds}
VXP2 dp2 0 {-vds}
VXP3 dp3 0 {-vds}
XQN1 g  dn1 dutn L=0.5
XQN2 g  dn2 dutn L=1.0
XQN3 g  dn3 dutn L=2.0
XQP1 gp dp1 dutp L=0.5
XQP2 gp dp2 dutp L=1.0
XQP3 gp dp3 dutp L=2.0

* --- gds copies: drain AC 1, gds = Re(i_d)
VDNA dna 0 DC {vds} AC 1
VDPA dpa 0 DC {-vds} AC 1
XGN1 gd  dna dutn L=0.5
XGN2 gd  dna dutn L=1.0
XGN3 gd  dna dutn L=2.0
XGP1 gdp dpa dutp L=0.5
XGP2 gdp dpa dutp L=1.0
XGP3 gdp dpa dutp L=2.0

* --- Cdb: gate=source=0, drain AC 1 at DC 0 or |Vdb|; Cdb = Im(i_bulk)/w
.subckt cdbn dvolt L=0.5
Vb 0 bi 0
XM dvolt 0 0 bi sky130_fd_pr__nfet_g5v0d10v5 L={L} W={wref} nf=1 ad={ajn} as={ajn} pd={pjn} ps={pjn} nrd={nrsq} nrs={nrsq}
.ends
.subckt cdbp dvolt L=0.5
Vb 0 bi 0
XM dvolt 0 0 bi sky130_fd_pr__pfet_g5v0d10v5 L={L} W={wref} nf=1 ad={ajn} as={ajn} pd={pjn} ps={pjn} nrd={nrsq} nrs={nrsq}
.ends
VCN cn 0 DC 0 AC 1
VCP cp 0 DC 0 AC 1
XCN1 cn cdbn L=0.5
XCN2 cn cdbn L=1.0
XCN3 cn cdbn L=2.0
XCP1 cp cdbp L=0.5
XCP2 cp cdbp L=1.0
XCP3 cp cdbp L=2.0

* --- Ron: |Vgs| = 3.3, |Vds| = 0.05
VRG  rg  0 3.3
VRGP rgp 0 -3.3
VRN rn 0 0.05
VRP rp 0 -0.05
XRN1 rg  rn dutn L=0.5
XRN2 rg  rn dutn L=1.0
XRN3 rg  rn dutn L=2.0
XRP1 rgp rp dutp L=0.5
XRP2 rgp rp dutp L=1.0
XRP3 rgp rp dutp L=2.0

* --- body effect: |Vgs| = |Vds| = 1.65 with the bulk 1 V and 2 V behind the source
* (n: bulk below, p: bulk above); Vth from the op, against Vsb = 0 in the PT lines
.subckt dutbn dvolt bvolt L=0.5
XM dvolt dvolt 0 bvolt sky130_fd_pr__nfet_g5v0d10v5 L={L} W={wref} nf=1 ad={ajn} as={ajn} pd={pjn} ps={pjn} nrd={nrsq} nrs={nrsq}
.ends
.subckt dutbp dvolt bvolt L=0.5
XM dvolt dvolt 0 bvolt sky130_fd_pr__pfet_g5v0d10v5 L={L} W={wref} nf=1 ad={ajn} as={ajn} pd={pjn} ps={pjn} nrd={nrsq} nrs={nrsq}
.ends
VBD  bd  0 1.65
VBDP bdp 0 -1.65
VBN1 bn1 0 -1
VBN2 bn2 0 -2
VBP1 bp1 0 1
VBP2 bp2 0 2
XBN11 bd bn1 dutbn L=0.5
XBN21 bd bn1 dutbn L=1.0
XBN31 bd bn1 dutbn L=2.0
XBP11 bdp bp1 dutbp L=0.5
XBP21 bdp bp1 dutbp L=1.0
XBP31 bdp bp1 dutbp L=2.0
XBN12 bd bn2 dutbn L=0.5
XBN22 bd bn2 dutbn L=1.0
XBN32 bd bn2 dutbn L=2.0
XBP12 bdp bp2 dutbp L=0.5
XBP22 bdp bp2 dutbp L=1.0
XBP32 bdp bp2 dutbp L=2.0

.control
* one thread per run: ngspice takes num_threads (default 2; OMP_NUM_THREADS is ignored) when it sets up the first analysis
set num_threads=1
* AC at 10 MHz: far below fT, quasi-static, so Re(i) = conductance, Im(i)/w = capacitance
set fac = 10e6
set fnz = 100e6
foreach t 0 27 85
  set temp = $t
  * Ron (terminal) per temp
  op
  let r1 = i(v.xrn1.vds)
  let r2 = i(v.xrn2.vds)
  let r3 = i(v.xrp1.vds)
  let r4 = i(v.xrp2.vds)
  let r5 = i(v.xrn3.vds)
  let r6 = i(v.xrp3.vds)
  let vr = v(rn)
  echo RON $t $&vr $&r1 $&r2 $&r3 $&r4 $&r5 $&r6
  * body effect: BODY t device vth(Vsb=1) vth(Vsb=2)
  foreach ty n p
    foreach l 1 2 3
      let b1 = @m.xb{$ty}{$l}1.xm.msky130_fd_pr__{$ty}fet_g5v0d10v5[vth]
      let b2 = @m.xb{$ty}{$l}2.xm.msky130_fd_pr__{$ty}fet_g5v0d10v5[vth]
      echo BODY $t $ty$l $&b1 $&b2
    end
  end
  destroy all
  * Cdb from the bulk current with the drain excited, |Vdb| = 0 and 1.65
  foreach vdb 0 1.65
    alter VCN dc = $vdb
    alter VCP dc = -$vdb
    ac lin 1 $fac $fac
    let wf = 2*pi*real(frequency)
    let c1 = imag(i(v.xcn1.vb))/wf
    let c2 = imag(i(v.xcn2.vb))/wf
    let c3 = imag(i(v.xcp1.vb))/wf
    let c4 = imag(i(v.xcp2.vb))/wf
    let c5 = imag(i(v.xcn3.vb))/wf
    let c6 = imag(i(v.xcp3.vb))/wf
    echo CDB $t $vdb $&c1 $&c2 $&c3 $&c4 $&c5 $&c6
    destroy all
  end
  * Vgs sweep 0.40 .. 3.30 step 0.05 (k = 0..58); one AC point per Vgs gives, for all
  * four devices at once: gm = Re(i_d) (gate AC 1), gds = Re(i_d) of the drain-excited
  * copy, Cgg = Im(i_g)/w including overlap; Id, Vth, Vdsat from the same op.
  let k = 0
  while k <= 58
    let vg = 0.40 + 0.05*k
    alter VG dc = $&vg
    alter VGD dc = $&vg
    ac lin 1 $fac $fac
    let wf = 2*pi*real(frequency)
    foreach ty n p
      foreach l 1 2 3
        set m = m.x{$ty}{$l}.xm.msky130_fd_pr__{$ty}fet_g5v0d10v5
        let id = @{$m}[id]
        let vth = @{$m}[vth]
        let vdsat = @{$m}[vdsat]
        let gm = real(i(v.x{$ty}{$l}.vds))
        let gds = real(i(v.xg{$ty}{$l}.vds))
        let cgg = imag(i(v.x{$ty}{$l}.vgs))/wf
        echo PT $t $ty$l $&vg $&id $&gm $&gds $&cgg $&vth $&vdsat
      end
    end
    destroy all
    * thermal drain-current noise = generators .id + .rs + .rd (with tnoimod=1 the kit
    * puts the source-side partition of channel noise into .rs); flicker (.1overf), body
    * resistors and gate shot noise excluded, so 100 MHz is not flicker-limited.
    * v(h..) = drain current * 1 ohm.
    if k = 10 or k = 16 or k = 22 or k = 32 or k = 52
      foreach ty n p
        foreach l 1 2 3
          noise v(h{$ty}{$l}) VG lin 1 $fnz $fnz 1
          set nm = onoise.m.xq{$ty}{$l}.xm.msky130_fd_pr__{$ty}fet_g5v0d10v5
          let sid = "{$nm}.id"^2 + "{$nm}.rs"^2 + "{$nm}.rd"^2
          echo NZ $t $ty$l $&vg $&sid
          destroy all
        end
      end
    end
    let k = k + 1
  end
end
.endc
.end
