* DC servo holds outp - outn at -v(vod) and opens above a nanohertz
vod{{ s }} vod{{ s }} 0 0
eerr{{ s }} err{{ s }} vod{{ s }} outp{{ s }} outn{{ s }} 1
rlp{{ s }} err{{ s }} lp{{ s }} 1g
clp{{ s }} lp{{ s }} 0 1
einp{{ s }} inp{{ s }} cmia{{ s }} lp{{ s }} 0 -0.5
einn{{ s }} inn{{ s }} cmib{{ s }} lp{{ s }} 0 0.5
vinp{{ s }} cmia{{ s }} cmi dc 0 ac 0.5
vinn{{ s }} cmib{{ s }} cmi dc 0 ac -0.5
