* COMPARATOR STAND-IN
* Fires on either line and decides tdfast after it, a leaf not before the
* time TAB of the channel it fired on, less lags or lagf. It resets treset
* after the fire line falls. CH holds the channel it fired on, E counts ns
* since the fire line rose and freezes when it falls, S counts ns since it
* fell, and L holds that a leaf reached its time while firing. L takes the
* channel from the fire lines themselves, since CH needs a moment to follow.
.subckt standin FA FB DP DN VHA VHB TABA TABB BFL thr=0 leaf=0
Bf f 0 V = st(max(v(FA), v(FB))-vdd/2, 0.03)
Bsel sel 0 V = st(v(FA)-v(FB), 0.05)
Bch 0 ch I = 1m*v(f)*(v(sel)-v(ch))
Cch ch 0 1f
Rch ch 0 1g
Ba alive 0 V = v(f)+(1-v(f))*st(treset-v(s), 0.005)
Be 0 e I = 1u*v(f)-1m*(1-v(alive))*v(e)
Ce e 0 1f
Re e 0 1g
Bs 0 s I = 1u*(1-v(f))*st(5-v(s), 0.05)-1m*v(f)*v(s)
Cs s 0 1f
Rs s 0 1g
Bl 0 l I = 1m*(v(f)*st(time*1e9-v(sel)*v(TABA)-(1-v(sel))*v(TABB)+lags+(lagf-lags)*st(v(BFL)-vdd/2, 0.05), 0.005)
+ *(1-v(l))-(1-v(alive))*v(l))
Cl l 0 1f
Rl l 0 1g
Bd dec 0 V = v(alive)*st(v(e)-tdfast, 0.005)*(leaf > 0.5 ? st(v(l)-0.5, 0.05) : 1)
Bhi hi 0 V = v(ch)*st(v(VHA)-thr, 0.002)+(1-v(ch))*st(v(VHB)-thr, 0.002)
Bp psrc 0 V = vdd*v(dec)*v(hi)
Bn nsrc 0 V = vdd*v(dec)*(1-v(hi))
Rp psrc DP 1k
Rn nsrc DN 1k
Cp DP 0 8f
Cn DN 0 8f
.ends standin

* READY LOGIC
xrdy CK ARM EN DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ CKA1 CKA2 CKA3 CKA4 CKA5 CKA6 CKA7 CKA8 CKA9 CKA10 CKA11 CKA12 CKA13 CKA14 CKA15
+ CKB1 CKB2 CKB3 CKB4 CKB5 CKB6 CKB7 CKB8 CKB9 CKB10 CKB11 CKB12 CKB13 CKB14 CKB15
+ GA GB CLRA CLRB BFL VDD 0 forswap_ready

* DECISION BANKS
xbanka GA CLRA BFL DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ PA1 PA2 PA3 PA4 PA5 PA6 PA7 PA8 PA9 PA10 PA11 PA12 PA13 PA14 PA15
+ NA1 NA2 NA3 NA4 NA5 NA6 NA7 NA8 NA9 NA10 NA11 NA12 NA13 NA14 NA15 MA RANA VDD 0 forswap_bank
xbankb GB CLRB BFL DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15
+ PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PB10 PB11 PB12 PB13 PB14 PB15
+ NB1 NB2 NB3 NB4 NB5 NB6 NB7 NB8 NB9 NB10 NB11 NB12 NB13 NB14 NB15 MB RANB VDD 0 forswap_bank

* LOADS
* Fire lines: 97 fF of comparator (its charge on a rising line over VDD, at tt)
* and 8 fF of wire each. Bank gates and clears run along a bank, about 100 um each.
Cka1 CKA1 0 105f
Cka2 CKA2 0 105f
Cka3 CKA3 0 105f
Cka4 CKA4 0 105f
Cka5 CKA5 0 105f
Cka6 CKA6 0 105f
Cka7 CKA7 0 105f
Cka8 CKA8 0 105f
Cka9 CKA9 0 105f
Cka10 CKA10 0 105f
Cka11 CKA11 0 105f
Cka12 CKA12 0 105f
Cka13 CKA13 0 105f
Cka14 CKA14 0 105f
Cka15 CKA15 0 105f
Ckb1 CKB1 0 105f
Ckb2 CKB2 0 105f
Ckb3 CKB3 0 105f
Ckb4 CKB4 0 105f
Ckb5 CKB5 0 105f
Ckb6 CKB6 0 105f
Ckb7 CKB7 0 105f
Ckb8 CKB8 0 105f
Ckb9 CKB9 0 105f
Ckb10 CKB10 0 105f
Ckb11 CKB11 0 105f
Ckb12 CKB12 0 105f
Ckb13 CKB13 0 105f
Ckb14 CKB14 0 105f
Ckb15 CKB15 0 105f
Cga GA 0 20f
Cgb GB 0 20f
Ccla CLRA 0 20f
Cclb CLRB 0 20f
Cbfl BFL 0 20f
* ARM: the track-phase gates of forswap_th and 20 fF of wire.
Carm ARM 0 45f
