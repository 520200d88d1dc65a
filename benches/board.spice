* board and bond-wire network shared by the whole-converter benches

* reference or common-mode supply: source, board decoupling, bond wire, pad
.subckt board_ref pin vss level=1.2
vsource source vss dc {level}
rsource source board 1
* 1 uF ceramic
cbulk board bulk_esr 1u
rbulk bulk_esr bulk_esl 10m
lbulk bulk_esl vss 0.5n
* 100 nF ceramic
chf board hf_esr 100n
rhf hf_esr hf_esl 20m
lhf hf_esl vss 0.3n
* bond wire and pad
lbond board bond 1.5n
rbond bond pin 0.15
cpad pin vss 1p
.ends board_ref

* clock: 50 ohm generator with 200 ps edges, bond wire and pad
.subckt board_clock pin vss period=7.6923n duty=0.5 level=1.8 delay=0
vgen gen vss pulse(0 {level} {delay} 200p 200p {duty*period-200p} {period})
rgen gen line 50
lbond line bond 1.5n
rbond bond pin 0.15
cpad pin vss 1p
.ends board_clock

* start of the first conversion: since is the time in ns after sample first
* rises through level, plus lead, and 0 until then
* the latch is held off at the operating point, where it has no defined state
.subckt first_conversion sample since level=0.9 lead=0
bseen 0 seen i = (time > 1n) * (v(sample) > {level}) * (v(seen) < 1) * 1m
cseen seen 0 1f
rseen seen 0 1e12
bt0 0 t0 i = (v(seen) < 0.5) * 0.1 * (time * 1e9 - v(t0))
ct0 t0 0 1p
rt0 t0 0 1e12
bsince since 0 v = max(time * 1e9 - v(t0) + {lead}, 0) * (v(seen) > 0.5)
rsince since 0 1e9
.ends first_conversion
