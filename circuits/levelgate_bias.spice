* ---------------------------------------------------------------------------
* levelgate_bias.spice    Constant-gm current reference with start-up
* ---------------------------------------------------------------------------

.subckt levelgate_bias vdd vss en ib_ota1 ib_ota2 ib_cmp ib_smp

* enable
xenn   en_b    en     vss    vss sg13_lv_nmos w=0.3u l=0.13u   $ 0.3u: three gates
xenp   en_b    en     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u   $ 0.6u: three gates
xoffp  pg      en     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5u: holds the pmos mirror off
xoffn  ng      en_b   vss    vss sg13_lv_nmos w=0.5u l=0.13u   $ 0.5u: holds the nmos mirror off

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

xm1    n1      ng     vss    vss sg13_lv_nmos w=20u l=2u ng=10 $ 10 x 2u/2u: moderate inversion at 5 uA
xm1c   ng      vcn    n1     vss sg13_lv_nmos w=4u l=0.5u      $ 4u/0.5u: low-voltage cascode
xm2    n2      ng     rs     vss sg13_lv_nmos w=80u l=2u ng=40 $ 4 x m1: sets the gate-source difference
xm2c   pg      vcn    n2     vss sg13_lv_nmos w=4u l=0.5u      $ 4u/0.5u: matches the drain of m1
xr     rs      vss    vss    rsil w=0.5u l=740u                $ 10.2 kohm: 5 uA out at 27 C
xm3    ng      pg     vdd    vdd sg13_lv_pmos w=8u l=2u ng=4   $ 8u/2u: 5 uA at 1.08 V
xm4    pg      pg     vdd    vdd sg13_lv_pmos w=8u l=2u ng=4   $ 8u/2u: 5 uA at 1.08 V

* cascode bias
xm5    vcn     pg     vdd    vdd sg13_lv_pmos w=2u l=2u        $ quarter of m4: 1.2 uA
xmb    vcn     vcn    vss    vss sg13_lv_nmos w=0.15u l=2u     $ 0.15u/2u: about 0.18 V across m1 and the outputs

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* The start-up node is pulled up weakly while enabled and pulled down once m1
* conducts, so the injecting device is cut off in operation.
xsup   su      en_b   vdd    vdd sg13_lv_pmos w=0.15u l=20u    $ 20u: about 0.2 uA pull-up
xsus   su      ng     vss    vss sg13_lv_nmos w=10u l=2u ng=5  $ half of m1: overcomes the pull-up once biased
xsuo   su      en_b   vss    vss sg13_lv_nmos w=0.3u l=0.13u   $ 0.3u: clears the start-up node
xsui   pg      su     ng     vss sg13_lv_nmos w=0.5u l=0.5u    $ 0.5u/0.5u: injects from pg into ng

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

xo1    c1      ng     vss    vss sg13_lv_nmos w=22u l=2u ng=11 $ 1.1 x m1: 5.5 uA, 4.7 uA at ss for the OTA slew
xo1c   ib_ota1 vcn    c1     vss sg13_lv_nmos w=4u l=0.5u      $ cascode: flat from 0.3 V
xo2    c2      ng     vss    vss sg13_lv_nmos w=22u l=2u ng=11 $ 1.1 x m1: 5.5 uA, 4.7 uA at ss for the OTA slew
xo2c   ib_ota2 vcn    c2     vss sg13_lv_nmos w=4u l=0.5u      $ cascode: flat from 0.3 V
xo3    c3      ng     vss    vss sg13_lv_nmos w=20u l=2u ng=10 $ copy of m1: 5 uA
xo3c   ib_cmp  vcn    c3     vss sg13_lv_nmos w=4u l=0.5u      $ cascode: flat from 0.3 V
xo4    c4      ng     vss    vss sg13_lv_nmos w=2u l=2u        $ one finger of m1: 0.5 uA
xo4c   ib_smp  vcn    c4     vss sg13_lv_nmos w=0.4u l=0.5u    $ cascode: within 2 % down to 0.17 V at ss (bias bench)

.ends levelgate_bias
