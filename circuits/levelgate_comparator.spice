* ---------------------------------------------------------------------------
* levelgate_comparator.spice    Preamplified latch comparator with SR latch
* ---------------------------------------------------------------------------

.subckt levelgate_comparator vdd vss inp inn p1 p1_b ibias rstc q q_b

* bias
xbp    ibias  ibias  vdd    vdd sg13_lv_pmos w=2u l=1u      $ 2u/1u: takes the 5 uA reference
xbc    bn     ibias  vdd    vdd sg13_lv_pmos w=1u l=1u      $ half of the reference: 2.5 uA
xbn    bn     bn     vss    vss sg13_lv_nmos w=1u l=1u      $ 1u/1u: tail reference

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

xpt    tail   bn     vss    vss sg13_lv_nmos w=2u l=1u      $ 2 x reference: 5 uA
xpip   am     inp    tail   vss sg13_lv_nmos w=8u l=0.5u    $ 8u/0.5u: pair offset 2.8 mV sigma
xpin   ap     inn    tail   vss sg13_lv_nmos w=8u l=0.5u    $ 8u/0.5u: pair offset 2.8 mV sigma
xpdm   am     am     vdd    vdd sg13_lv_pmos w=2u l=1u      $ 2u/1u: load offset under 2 mV
xpdp   ap     ap     vdd    vdd sg13_lv_pmos w=2u l=1u      $ 2u/1u: load offset under 2 mV
xpxm   am     ap     vdd    vdd sg13_lv_pmos w=1.4u l=1u    $ 0.7 of the diode: gain about 3
xpxp   ap     am     vdd    vdd sg13_lv_pmos w=1.4u l=1u    $ 0.7 of the diode: gain about 3

* ---------------------------------------------------------------------------
* Regenerative latch
* ---------------------------------------------------------------------------

* Reset while p1 is high, decides when p1 falls. ap rises with inp, so sm
* falls first when inp is above inn.
xlt    lt     p1_b   vss    vss sg13_lv_nmos w=2u l=0.13u   $ 2u: resolves 1 mV in 5 ns at ss
xlip   dm     ap     lt     vss sg13_lv_nmos w=2u l=0.15u   $ 2u/0.15u: input pair
xlin   dp     am     lt     vss sg13_lv_nmos w=2u l=0.15u   $ 2u/0.15u: input pair
xlnm   sm     sp     dm     vss sg13_lv_nmos w=1u l=0.13u   $ 1u: regeneration
xlnp   sp     sm     dp     vss sg13_lv_nmos w=1u l=0.13u   $ 1u: regeneration
xlpm   sm     sp     vdd    vdd sg13_lv_pmos w=1u l=0.13u   $ 1u: regeneration
xlpp   sp     sm     vdd    vdd sg13_lv_pmos w=1u l=0.13u   $ 1u: regeneration
xlrm   sm     p1_b   vdd    vdd sg13_lv_pmos w=0.5u l=0.13u $ 0.5u: reset
xlrp   sp     p1_b   vdd    vdd sg13_lv_pmos w=0.5u l=0.13u $ 0.5u: reset

* ---------------------------------------------------------------------------
* SR latch with preset
* ---------------------------------------------------------------------------

* The latch nodes drive the bottom of each stack, so that their load does not
* depend on the state of q.

* rstc falls only after p1 has risen and reset the latch, so q keeps the
* preset until the first free decision at the next fall of p1.

* q = not (sm and q_b)
xqn1   q      q_b    qs     vss sg13_lv_nmos w=0.6u l=0.13u $ 0.6u: series pair
xqn2   qs     sm     vss    vss sg13_lv_nmos w=0.6u l=0.13u $ 0.6u: series pair
xqp1   q      sm     vdd    vdd sg13_lv_pmos w=1.2u l=0.13u $ 1.2u: loads sm like bt loads sp
xqp2   q      q_b    vdd    vdd sg13_lv_pmos w=1.2u l=0.13u $ 1.2u: DAC driver input

* q_b = not ((sp and q) or rstc), so rstc forces q_b low and q high
xbn1   q_b    q      bs     vss sg13_lv_nmos w=0.6u l=0.13u $ 0.6u: series pair
xbn2   bs     sp     vss    vss sg13_lv_nmos w=0.6u l=0.13u $ 0.6u: series pair
xbn3   q_b    rstc   vss    vss sg13_lv_nmos w=0.3u l=0.13u $ 0.3u: preset
xbp1   bt     sp     vdd    vdd sg13_lv_pmos w=1.2u l=0.13u $ 1.2u: series with the preset device
xbp2   bt     q      vdd    vdd sg13_lv_pmos w=1.2u l=0.13u $ 1.2u: series with the preset device
xbp3   q_b    rstc   bt     vdd sg13_lv_pmos w=1.2u l=0.13u $ 1.2u: series with the input pair

.ends levelgate_comparator
