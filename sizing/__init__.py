# gm/ID sizing for runhallbias
