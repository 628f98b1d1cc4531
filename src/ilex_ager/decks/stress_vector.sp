* ---- vector @index: @label
@alters
op
@echoes
destroy all
