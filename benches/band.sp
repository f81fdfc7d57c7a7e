Band plan of the ring VCO
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "band_lines.inc"

* Time of the first code and of each code after it
* The first code waits for the start-up, which is slowest at the low supply. A code holds its
* settling time and two and a half periods of code 15, the slowest band.
.param vt=0.9
.param tfirst={vdd < 1.7 ? 19n : 14n}
.param tcode={vdd < 1.7 ? 4.2n : (vdd < 1.9 ? 3.4n : 2.8n)}
.param tsettle=1n
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam tfirst={tfirst}
.csparam tcode={tcode}
.csparam tsettle={tsettle}
vdd vdd 0 {vdd}

* Enable kick, then one code more every tcode through standard cells
ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_staircase t0={tfirst} tcode={tcode}

* Fine tune held through 10 kOhm of poly
vtune vts 0 {vt}
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

* V2I, core, buffer, and the divider as the buffer's load
xv2i vtune en vbn vs vdd 0 lo_v2i
* The sink's own source pin, read for the ring current
vring vssr 0 0
xcore vbn en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vs vssr vdd 0 lo_core
xbuf p n en ck ckb vdd 0 lo_buffer
xdiv ck ckb i ib q qb vdd 0 lo_div2

* Sink probe
* One finger of the sink at its gate and drain voltage gives the sink's Vdsat, which the extracted
* core's device names do not. Its drain follows VS through a controlled source, so it takes no
* current from the ring.
eprobe dprobe 0 vs 0 1
xprobe dprobe vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

.save v(ck) v(vs) i(vring) @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.tran 5p {tfirst + 16 * tcode} 0 10p

.control
set noaskquit
* Run each fine-tune point from its own enable kick, stepping the codes while the ring runs
* A tune step settles through the V2I in several nanoseconds, a band step in about one, so the
* tune is held for a whole run and only the code moves.
foreach vt 0.5 0.9 1.3
  alterparam vt=$vt
  reset
  run

  * Take two periods of CK in each code after it has settled
  * The count starts at the first crossing of either edge, and the fifth crossing after it
  * closes two whole periods, so a code needs only half a period to find its first edge.
  let code = 0
  while code < 16
    let tfrom = tfirst + code * tcode + tsettle
    let tend = tfirst + (code + 1) * tcode
    let ta = -1
    let tb = -1
    meas tran ta when v(ck)=vhalf cross=1 td=$&tfrom
    meas tran tb when v(ck)=vhalf cross=5 td=$&tfrom
    echo "point $&code $vt $&ta $&tb $&tend"

    * Ring current and rail of codes 0 and 15 at mid tune, and of code 0 at the top
    let railpoint = 0
    if $vt = 0.9 and (code = 0 or code = 15)
      let railpoint = 1
    end
    if $vt = 1.3 and code = 0
      let railpoint = 1
    end
    if railpoint = 1
      let iring = -1
      let vfoot = -1
      meas tran iring avg i(vring) from=$&tfrom to=$&tend
      meas tran vfoot avg v(vs) from=$&tfrom to=$&tend
      if vfoot > 0
        let vrail = vsupply - vfoot
        echo "rail $&code $vt $&iring $&vrail"
      end

      * Sink headroom at the top of the fine tune
      if $vt = 1.3
        let vdsat = -1
        meas tran vdsat avg @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=$&tfrom to=$&tend
        echo "sink $&code $vt $&vfoot $&vdsat"
      end
    end
    let code = code + 1
  end
  destroy all
end
rusage time
.endc
.end
