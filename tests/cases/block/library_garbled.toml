[cell.uf_inv_1
kind = "logic"
