# Doctored deck snippet: a key that the JSON does not have.
  logger.info('Executing rule Cnt.zz')
  cnt_zz_value = drc_rules['Cnt_zz_not_in_json'].to_f
  cnt_zz_l = cont_sq.space(cnt_zz_value.um, euclidian)
  cnt_zz_l.output('Cnt.zz', "Min. Cont zz: #{cnt_zz_value} µm")
