* StrongARM comparator with NOR set-reset latch of sable-notch

.subckt comparator inp inn latch y yb vdd vss

* Power-up state
* A symmetric latch can settle at mid-rail in the operating point, and a failed operating
* point leaves it there. We start the set-reset latch at y low and the StrongARM outputs
* reset, so a clock that starts in evaluation makes a clean first decision.
.ic v(q)=0 v(outa)={vdd} v(outb)={vdd}

* Input sampling
* The pair gates are sampled and then floated before the tail turns on, so the tail and
* drain kicks land on equal internal capacitors. Without this the kick differs between the
* op-amp output and the stiff vcm and reads as several mV of offset at the decision.
xckan latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opens the samplers first
xckap latchb latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the samplers first
xckbn latchc latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tail off until the samplers open
xckbp latchc latchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off until the samplers open
xckcn latchd latchc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tail off until the samplers open
xckcp latchd latchc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off until the samplers open
xckdn clkint latchd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and four reset gates
xckdp clkint latchd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates
xswpn gp latchb inp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small for little charge injection
xswpp gp latchc inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the nfet alone is off near vcm at ss_cold
xswnn gn latchb inn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xswpn
xswnp gn latchc inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xswpp
xcsp gp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF hold, twice the pair gate
xcsn gn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF hold, twice the pair gate

* Input pair and tail
xtail tail clkint vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast discharge at ss_cold
xinp dip gp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 um2 for 1.7 mV pair offset
xinn din gn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 um2 for 1.7 mV pair offset

* Regenerative latch
xlna outa outb dip vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ longer than minimum for matching
xlnb outb outa din vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ longer than minimum for matching
xlpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ longer than minimum for matching
xlpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ longer than minimum for matching

* Reset
xrsa outa clkint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets well inside the reset phase
xrsb outb clkint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets well inside the reset phase
xrsc dip clkint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains against memory
xrsd din clkint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains against memory

* Latch output detectors
* Both StrongARM outputs dip together before they part, and for a small input they sit near
* mid-rail for a while. These inverters trip well below that point (strong lvt pull-down,
* weak pull-up), so only the winning side sets the latch and y never glitches. Equal
* loads on both sides also keep the latch state out of the decision.
xioan seta outa vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong lvt, trips just above its threshold
xioap seta outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, long channel
xiobn setb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xioan
xiobp setb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xioap

* Set-reset latch
* seta rises when inp wins and sets q.
xsana q setb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xsanb q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xsapa sqa setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsapb q qb sqa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsbna qb seta vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xsbnb qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xsbpa sqb seta vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsbpb qb q sqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair

* Output buffers
xbyan ny q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fan-out about 4
xbyap ny q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fan-out about 4
xbybn y ny vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pin, test logic and DAC gates, about 0.1 pF
xbybp y ny vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pin, test logic and DAC gates, about 0.1 pF
xbban nyb qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fan-out about 4
xbbap nyb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fan-out about 4
xbbbn yb nyb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as y for equal latch loading
xbbbp yb nyb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as y for equal latch loading

.ends comparator
