.. ---------------------------------------------------------------- lock_range.rst  attempts at the lock range

Lock range at the slow corner
=============================

The lock range is wanted at 10 MHz or more at ss at every rate, with tt and ff kept. Each attempt
gives what changed and the lock range at ss and 2.5 GHz, and at tt and ff where it was a
candidate. A row still missed after three attempts stays pending with its best figure.

Attempts 2 to 7 ran the 2.5 GHz deck of the gamma bench alone at ss (band 0, code 63, width
code 1 unless given, 24 pulses), with the ring sizes of attempt 1 and only the pulse generator
changed. The pulse width is taken on ``injg`` between its 0.9 V crossings.

1. First pass. 96 um switch, XMon 288 um, XMdn 96 um, XMop 96 um, XMls3 6 um. ``make gamma``
   gave 6.61 MHz at ss and 2.5 GHz (pulse 185 ps, ``injg`` down to 0.21 V), 13.34 MHz at tt and
   18.15 MHz at ff. Width code 0 gave 6.0 MHz and code 2 gave 3.4 MHz at ss. A 128 um switch gave
   6.9 MHz, and 1.5 times the tail current with the loads at 0.67 times gave 4.1 to 4.3 MHz.
2. Faster end of the pulse. XMop and XMls1 doubled. 7.29 MHz, pulse 136 ps, ``injg`` down to
   only 0.36 V.
3. Faster start of the pulse. XMon, XMdn and XMpp at 1.5 times. 3.63 MHz, pulse 224 ps. The
   larger XMdn and XMon hang on the 16 um XMdp, so XMon turns off late and fights XMop.
4. Attempts 2 and 3 together. 7.64 MHz, pulse 160 ps, ``injg`` down to 0.31 V.
5. Attempt 4 at width code 0. 2.83 MHz, pulse 80 ps, ``injg`` down to only 0.66 V.
6. Attempt 4 with XMdp at 48 um and XMpn at 32 um, so that XMon turns off at once. 3.93 MHz,
   pulse 96 ps, ``injg`` down to only 0.54 V. Below about 150 ps the fall of ``injg`` is cut off
   before it reaches depth, and above about 190 ps the response flattens, so width and depth trade
   against each other through the slow fall.
7. Attempt 6 with XMw1n doubled. ``injg`` no longer crosses 0.9 V.
8. Attempt 6 with both width capacitors doubled, so that code 1 holds 2 units. 7.56 MHz, pulse
   144 ps, ``injg`` down to 0.34 V.
9. Attempt 4 with XMdp at 24 um. 7.79 MHz, pulse 160 ps, ``injg`` down to 0.32 V. This pulse
   generator is not yet in ``circuits/pulsegen.sp``, which holds attempt 1, because it has been
   run only on the gamma bench and not yet through the loop and settle runs.
10. Attempt 4 with XMpp at 144 um. 2.67 MHz, pulse 80 ps, ``injg`` down to only 0.66 V.

Attempt 9 on the whole gamma bench (``make gamma CORNER=ss`` with attempt 9's pulse generator) gave 9.41 MHz at 2.0 GHz, 8.61 MHz
at 2.25 GHz and 7.79 MHz at 2.5 GHz, against 8.84, 8.15 and 6.61 MHz of the first pass. The pulse
generator draws 0.52 mW a 125 MHz reference, against 0.37 mW. The row stays pending at ss with
these figures, the best so far.
The same bench at tt gave 13.81, 14.03 and 13.77 MHz at 2.0, 2.25 and 2.5 GHz, against 13.67,
14.00 and 13.34 MHz of the first pass.
At ff it gave 17.23, 16.85 and 17.38 MHz, against 19.46, 17.90 and 18.15 MHz of
the first pass. ff keeps the 10 MHz row but lost up to 2.2 MHz.
