* ---------------------------------------------------------------------------
* arbiter.spice    NAND mutex with strobed capture flip-flop
* ---------------------------------------------------------------------------
* Every device but the strobe delay is a small logic device on vlow. Inputs
* s, r, clr and launch_b may sit above vlow, which only turns the PMOS gates
* on those inputs harder off.

.subckt arbiter s r lost vlow vss clr launch_b

* ---------------------------------------------------------------------------
* Mutex
* ---------------------------------------------------------------------------
* qs falls when the sense chain wins, qr falls when the reference chain wins.

XPS1 qs   s    vlow vlow sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPS2 qs   qr   vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNS1 qs   s    ms   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNS2 ms   qr   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XPR1 qr   r    vlow vlow sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPR2 qr   qs   vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNR1 qr   r    mr   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNR2 mr   qs   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Metastability filter
* ---------------------------------------------------------------------------
* ws rises once qr stands above qs by a PMOS threshold, and wr the other way
* round, so neither rises while qs and qr hover together. Each output loads
* qs and qr alike. wr is the decision that the master takes.

XPF1 ws   qs   qr   vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNF1 ws   qs   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPF2 wr   qr   qs   vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNF2 wr   qr   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Completion strobe
* ---------------------------------------------------------------------------
* ckb falls once s and r are high, the filter has decided and the master is
* still open (en). ck then keeps the pull-down on until a chain output falls,
* after the master has closed. A race that the mutex has not decided by the
* falling launch fires no strobe, so the slave keeps the previous result.
*
* s and r each drive an upper and a lower NMOS of the two branches and one
* 0.3 um PMOS, the load of the two NANDs of the former strobe.

* The long NMOS slows the fall of ckb so that the master closes at least
* 1 ns after its input has settled at fast. It sits next to ckb so that the
* inner nodes cannot pull ckb down ahead of it by charge sharing. Its gate
* on clrb keeps the strobe off under clear.
XNC9 ckb  clrb nt   vss  sg13_lv_nmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* pull-down
XNC1 nt   s    n1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC2 n1   r    nm   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC3 nt   r    n2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC4 n2   s    nm   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC5 nm   ws   nd   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC6 nm   wr   nd   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC7 nd   en   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC8 nd   ck   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* pull-up
XPC1 ckb  s    vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPC2 ckb  r    vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPC3 pw   wr   vlow vlow sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPC4 ckb  ws   pw   vlow sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPC5 pk   en   vlow vlow sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPC6 ckb  ck   pk   vlow sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* strobe
XPK1 ck   ckb  vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK1 ck   ckb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Master enable
* ---------------------------------------------------------------------------
* The master is open from the rising launch until the strobe rises. It stays
* closed from the falling launch, when the first chain output to fall flips
* the mutex, until the next launch, long after the slave has closed.

XPE1 enp  launch_b vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPE2 en   ck       enp  vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNE1 en   launch_b vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNE2 en   ck       vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPE3 enb  en       vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNE3 enb  en       vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Capture flip-flop
* ---------------------------------------------------------------------------
* Clear forces both latches, the master to b = 1 and the slave to e = 0, so
* that releasing clr in any phase leaves lost low.

XPL1 clrb clr  vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNL1 clrb clr  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* master, transparent while en is high
XNT1 wr   en   a    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPT1 wr   enb  a    vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPM1 b    a    vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPM2 b    clrb vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNM1 b    a    mm   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNM2 mm   clrb vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPM3 bf   b    vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNM3 bf   b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNT2 bf   enb  a    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPT2 bf   en   a    vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* slave, transparent while ck is high
XNT3 b    ck   c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPT3 b    ckb  c    vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS3 e    c    pe   vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS4 pe   clr  vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNS3 e    c    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNS4 e    clr  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS5 f    e    vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNS5 f    e    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNT4 f    ckb  c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPT4 f    ck   c    vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output buffer
XPQ1 lost f    vlow vlow sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNQ1 lost f    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends arbiter
