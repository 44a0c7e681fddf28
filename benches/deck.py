#!/usr/bin/env python3
# ==============================================================================
# deck.py  Bench deck on the drawn core with merged fingers
# ==============================================================================
import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import decks  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="deck in benches/, its title line kept as the run's title")
    parser.add_argument("post", nargs="?", help="post script in benches/, run in the run folder")
    args = parser.parse_args()

    try:
        folder, header, cells = decks.environment()
        decks.run_merged(folder, "run", args.deck, header, cells)
    except (decks.BenchError, OSError, IndexError) as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1

    if args.post:
        post = decks.ROOT / "benches" / args.post
        done = subprocess.run([sys.executable, str(post)])
        return done.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
