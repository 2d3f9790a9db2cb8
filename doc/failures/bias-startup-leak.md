# Start-up circuit left on at -40 C

When the core devices went from 1u to 2u long, the start-up sense device xsu2 stayed at 1u/1u with its gate on NG. At -40 C it could no longer pull SU down against the 2 uA of the pull-up xsu1, so SU sat at 0.36 V and xsu3 kept injecting 1.6 uA into PG. The core current then rose at -40 C instead of falling, and at 1.26 V the IBCML mirror read 100.8 uA against 80.8 uA without the leak, and IBVCO 109.4 uA against 103.0 uA. xsu2 is now 4u/2u (half of xmn1) and xsu1 is 20u long for about 1 uA, which holds SU near 10 mV and the injected current at picoamperes across temperature. The -40 C rows of benches/bias_dc.sp show the error.
