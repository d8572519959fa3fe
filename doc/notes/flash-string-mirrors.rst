Flash string current matching
=============================

The first string bias used simple mirrors of w=8 l=2. Over pins at 0.55 to
1.25 V the sink current moved by 5%, and the net current into a pin reached
0.68 uA at ss, 1.71 V and -40 C. The PMOS reference was also fed from an NMOS
at a different drain voltage from the reference diode, which left a standing
3% difference between source and sink.

Every mirror is now self-cascoded (the upper device has 8 times the w/l of the
lower one), and the sources are pfet_01v8_lvt for headroom at the top tap. The
pin current stays below 0.25 uA from 0.55 to 1.15 V at every corner. It reaches
0.46 uA at 1.25 V at ss_hot, where the top source leaves saturation. The outer
taps are within 1.1 mV of 187.5 mV from a 0.9 V pin.
