* Clock generator phases as sources

* The phases carry the clock generator's timing and edges at tt, measured at
* its outputs under the converter's phase loads with the clock rising at the
* start of each period. Each comes through 20 ohm, about the on-resistance of
* its 30 um / 90 um output stage. Instantiating the clock generator itself
* cost about 5 CPU seconds a period at the comparator benches' reltol, which
* put those two benches at 76 CPU-min a sign-off run.
* The times are 50% crossings in ns from the start of the period or of its
* second half, where the clock starts its 1 ns edges. The clock generator's
* own edges take 40 to 65 ps from 10 to 90%.
.subckt clock_phases PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FS FSB supply=1.8 period=100n
.param half={period/2} edge=60p

* sampling phase one, high from 4.79 ns to 2.72 ns after the half period
VP1 p1 0 PULSE(0 {supply} {4.787n-edge/2} {edge} {edge} {half+2.718n-4.787n-edge} {period})
RP1 p1 PH1 20
VP1B p1b 0 PULSE({supply} 0 {4.767n-edge/2} {edge} {edge} {half+2.718n-4.767n-edge} {period})
RP1B p1b PH1B 20
VP1E p1e 0 PULSE(0 {supply} {4.777n-edge/2} {edge} {edge} {half+2.169n-4.777n-edge} {period})
RP1E p1e PH1E 20
VP1EB p1eb 0 PULSE({supply} 0 {4.748n-edge/2} {edge} {edge} {half+2.168n-4.748n-edge} {period})
RP1EB p1eb PH1EB 20

* phase two, high from 4.61 ns after the half period to 2.44 ns into the next
VP2 p2 0 PULSE(0 {supply} {half+4.612n-edge/2} {edge} {edge} {half+2.442n-4.612n-edge} {period})
RP2 p2 PH2 20
VP2B p2b 0 PULSE({supply} 0 {half+4.590n-edge/2} {edge} {edge} {half+2.441n-4.590n-edge} {period})
RP2B p2b PH2B 20
VP2E p2e 0 PULSE(0 {supply} {half+4.605n-edge/2} {edge} {edge} {half+1.897n-4.605n-edge} {period})
RP2E p2e PH2E 20
VP2EB p2eb 0 PULSE({supply} 0 {half+4.577n-edge/2} {edge} {edge} {half+1.894n-4.577n-edge} {period})
RP2EB p2eb PH2EB 20

* flash strobe, high from 1.15 ns after the half period to 3.23 ns into the next
VFS fs 0 PULSE(0 {supply} {half+1.148n-edge/2} {edge} {edge} {half+3.231n-1.148n-edge} {period})
RFS fs FS 20
VFSB fsb 0 PULSE({supply} 0 {half+1.104n-edge/2} {edge} {edge} {half+3.270n-1.104n-edge} {period})
RFSB fsb FSB 20
.ends clock_phases
