# pfet_01v8 W=0.42 L=20 model bin at ss

A single pfet_01v8 of W=0.42 L=20 was the first weak pull-up of the start-up detector. At ss ngspice stops on it with "Pclm = -0.00102 is not positive" (bin 41 of the pfet model), so every ss run of the startup bench failed with no figure. W=0.55 L=20 loads and stays positive at tt, ss and ff. Two of them in series (Mpk1, Mpk2) keep the pull-up current low.
