Model notes
===========

Failures met while building the real-number model and its measurements, with cause and fix.

Icarus string handling
----------------------

The parameter reader first used ``"\r"`` and ``"\t"`` in character comparisons. Icarus 13 reads
``"\r"`` as the letter r, so ``trim`` removed the leading r of ``ref_v`` and the reader reported an
unknown name ``ef_v``. The whitespace test now compares against byte codes (9, 10, 13).

A ``case`` statement on a string gave wrong matches and ``%cmp/u operand width mismatch`` errors in
vvp, so names are compared with ``==`` in a loop. Icarus also has no ``getc()`` string method and
cannot chain a method on the result of ``substr()``, so characters are read by index and each
``substr()`` goes into a variable first.

Decisions at exact ties
-----------------------

With the ideal parameters the model and a plain Python loop of the same equations agree bit for bit
for most inputs, but at vin = 0.3 V they part after 16 cycles. v2 lands exactly on 0 there, and the
200 dB OTA gain of the ideal file leaves a residue near 1e-10 V that decides the tie the other way.
The unit test compares the two loops at inputs that do not produce exact ties (0.123, -0.456 and 0 V).

Scatter of a noise estimate
---------------------------

An in-band noise estimate from one record of 2^16 bits through the 4-term Blackman-Harris window
scatters by about ±20% in power (±1 dB) from seed to seed, because the window uses roughly half of
the record. The first test of the noise injection compared one seed with its expectation and missed
by 0.9 dB. The test now averages four seeds, and the generator's own tests average 32 Hann-windowed
segments. The same scatter applies to model_sndr: a noise-limited SNDR from one seed is good to
about ±1 dB.

The first flicker test summed the bins from 1 kHz to 8 kHz and compared them with the 1/f power of
exactly that band. The bins cover half a bin more on each side, which on a 1/f density is 12% more
power. The test now compares against the band that the chosen bins cover.

Amplitude of the -6 dBFS tone
-----------------------------

10^(-6/20) V is 0.5012 V, while the noise budget takes -6 dBFS as 0.5 V (0.125 V² of signal).
The ideal loop gives 84.4 dB at 0.5012 V and 85.0 dB at 0.5 V, since its in-band quantization noise
is tonal and moves with the amplitude. The tone runs use 0.5 V, recorded as -6.02 dBFS.

Image path of a series of runs
------------------------------

When model.run first took a prebuilt image for the ripple search, it passed the image's path as
compile_model returned it, relative to the project root, while the run starts in its own folder. vvp
then found no image (``make model`` failed with "Unable to open input file"). The image path is now
resolved before the run starts. The unit tests had passed, because they build in absolute temporary
folders.

