CORNER ?= tt
CORNERS := tt ss ff
CONFIG := signoff/lithe-tile.toml
PYTHON ?= python3

.PHONY: loop blocks model ring-layout datasheet test check-corner unit signoff

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

loop: check-corner
	signoff sim $(CONFIG) loop --corner $(CORNER)

blocks: check-corner
	signoff sim $(CONFIG) blocks --corner $(CORNER)

model ring-layout:
	@echo "make: '$@' is not built yet; it is listed in signoff/pending" >&2; exit 1

datasheet:
	@echo "make: 'datasheet' is not built yet; it is listed in signoff/pending" >&2; exit 1

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff
