* DC servo holds the outputs balanced and opens above a nanohertz
eerr{{ s }} err{{ s }} 0 outp{{ s }} outn{{ s }} 1
rlp{{ s }} err{{ s }} lp{{ s }} 1g
clp{{ s }} lp{{ s }} 0 1
einp{{ s }} inp{{ s }} cmia{{ s }} lp{{ s }} 0 -0.5
einn{{ s }} inn{{ s }} cmib{{ s }} lp{{ s }} 0 0.5
vinp{{ s }} cmia{{ s }} cmi dc 0 ac 0.5
vinn{{ s }} cmib{{ s }} cmi dc 0 ac -0.5
