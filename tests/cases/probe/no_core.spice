* another cell only
.subckt output_buffer cp cn outp outn rail bias_f gnd
X1 rail cp outp gnd npn13g2 nx=1
X2 rail cn outn gnd npn13g2 nx=1
.ends output_buffer
