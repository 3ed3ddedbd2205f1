.. ===========================================================================
.. split.rst      Pushing split by supply path
.. ===========================================================================

Pushing split
=============

1 Method
--------

Static pushing and the 1 GHz supply tone are split by the supply path that carries them, in copies of the pushing and ripple benches' own decks (extracted core, inductor, bias, LO buffer and taps, EN and the trim lines on VDD). A path is the set of deck lines whose VDD pin it owns, and it is held by moving that pin alone to a source of its own. Only instance pins are moved, never internal nodes, so the split runs unchanged on a reworked core. The paths are listed in the following table.

========  ======================================  =========================================
Path      Deck lines moved                        Content
========  ======================================  =========================================
tail      Xcore (its VDD pin)                     the tail, the core's only VDD user
buffer    Xbuf (its VDD pin)                      follower collectors and base bias
trim      Vtr1, Vtr0 (each bit that is high)      closed bank switches' gates
bias      Xbias (its VDD pin) and Iref            bias lines, sink gate line, IREF source
en        Ven                                     tail enable
========  ======================================  =========================================

The static figure of each case comes from two settled 14 ns runs at VDD 20 mV either side of the corner's supply, read over the last 3 ns, with the held path at the corner's supply. A path's static share is the whole figure minus the figure with that path held. The settling column is the difference of the two runs' drift across the reading window, in MHz/V.

For the tone, a 20 mV, 1 GHz tone starts at 12 ns at zero phase on one path at a time, with VDD quiet elsewhere, and once on every path (the ripple bench's figure). The deviation is read over 12.5 to 16 ns by the tone fit with quadratic and cubic drift terms. Its phase is that of the cycle frequencies' 1 GHz component, fitted with a cubic drift, against the tone's sine, so 0 deg means that frequency rises with the supply. The residue is the magnitude of the paths' vector sum minus the whole.

2 Running
---------

The split is run by ``make -j2 split`` from a built tree, outside CI, through its own configuration signoff/split/split.toml, which holds the tt and slow_cold corners and no limits. Each corner runs in its own folder build/split/CORNER, both side by side, and takes about an hour on one thread. The mid-band setting is found by the pushing bench's trim search. Each corner's table is written to build/split/CORNER.txt.

3 Results
---------

The figures below come from ``make -j2 split`` on commit e020644, which holds the tone fit with drift terms. The plus signs of the held column were added to the printed table after that run. The tank amplitude and the tail current are given for the low and high static runs and for the tone run.

The split at tt (code 1, VTUNE 0.5912 V, 61.006 GHz in the search) is given in the following table.

=======  ===========  ===========  ==========  ========  =======  ===================  ===================
Path     Held         Share        Settling    1 GHz     Phase    Tank                 Tail
         (MHz/V)      (MHz/V)      (MHz/V)     (MHz/V)   (deg)    (V p-p)              (mA)
=======  ===========  ===========  ==========  ========  =======  ===================  ===================
whole                 -735.2       +4.2        252.1     -60.3    0.857/0.858/0.857    3.240/3.235/3.246
tail     +651.7       -1386.9      +9.1        873.3     +169.3   0.851/0.862/0.858    3.238/3.234/3.245
buffer   -1406.7      +671.5       -5.0        918.4     -11.1    0.861/0.855/0.857    3.237/3.229/3.245
trim     -681.7       -53.5        +2.6        58.3      +169.6   0.858/0.857/0.858    3.240/3.234/3.245
bias     -769.9       +34.7        +4.1        258.9     -57.1    0.857/0.858/0.857    3.240/3.235/3.245
en       -735.3       +0.1         +4.3        1.5       +164.8   0.857/0.858/0.858    3.240/3.235/3.245
sum                   -734.2                   253.9     -60.5
=======  ===========  ===========  ==========  ========  =======  ===================  ===================

At tt the static shares add up to the whole within 1.1 MHz/V and the tone vectors within 2.0 MHz/V. The tail current stays within 3.229 and 3.246 mA and the tank within 0.851 and 0.862 V p-p in every run, so the static miss is capacitance that moves with VDD. The static shares agree with the split of the drumlo design review, section "Review of the rebuilt core" (tail -1387, buffer +672, TRIM0 -53, bias +35, EN 0, whole -735 MHz/V at code 1), within 0.5 MHz/V, and the tone figures with its section "Measurements checked after the second review" (whole 258, tail 864, buffer 917, bias 259, TRIM0 58, EN 1 MHz/V) within 9 MHz/V. The tail's and the buffer's tones are nearly opposite in phase.

The split at slow_cold (code 1, VTUNE 0.5965 V, 60.997 GHz in the search) is given in the following table.

=======  ===========  ===========  ==========  ========  =======  ===================  ===================
Path     Held         Share        Settling    1 GHz     Phase    Tank                 Tail
         (MHz/V)      (MHz/V)      (MHz/V)     (MHz/V)   (deg)    (V p-p)              (mA)
=======  ===========  ===========  ==========  ========  =======  ===================  ===================
whole                 -497.8       -14.8       1250.4    -128.8   0.884/0.834/0.852    3.334/3.196/3.246
tail     +503.8       -1001.7      +6.4        1093.3    -163.1   0.841/0.862/0.852    3.247/3.238/3.246
buffer   -1193.2      +695.3       -18.4       599.2     -56.1    0.893/0.827/0.853    3.327/3.189/3.244
trim     -249.3       -248.6       -19.5       177.3     -173.5   0.887/0.832/0.853    3.340/3.198/3.244
bias     -607.1       +109.2       -16.6       172.9     -52.6    0.884/0.834/0.853    3.332/3.194/3.244
en       -493.2       -4.6         -12.8       1.1       -125.9   0.884/0.834/0.853    3.334/3.196/3.244
sum                   -450.3                   1250.1    -128.8
=======  ===========  ===========  ==========  ========  =======  ===================  ===================

At slow_cold the tail current falls by about 105 %/V and the tank by 1.25 V/V across the whole figure's runs, and both stay flat only when the tail's VDD is held. The tail's share there is current and amplitude as well as capacitance, and every other path's held runs carry the same amplitude slope, so the static shares add up to the whole only within 47.5 MHz/V, against settling errors of 6 to 20 MHz/V. The tone vectors add up within 0.5 MHz/V. The TRIM share (-249 MHz/V static, 177 MHz/V at 1 GHz) and the bias share (+109 MHz/V static) are over their budgets of the drumlo architecture, section 5.3 (30 and 40 MHz/V), at this corner alone.
