# Measurement test inputs

`garbled.json` is a JSON object cut off part way, which `nespi.spiral.check` must refuse with exit status 2. The layouts that the measurement tests read are drawn at run time into a temporary folder, the good ones by `nespi.spiral.layout.write`, a GDS of random bytes and a GDS holding a lone met1 box by the tests themselves, so no GDS is kept here.
