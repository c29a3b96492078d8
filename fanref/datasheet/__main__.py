"""python3 -m fanref.datasheet FOLDER: doc/datasheet.md and its plots from a CI run's signoff folders."""

import argparse
import sys
from pathlib import Path

from .. import measure, rawfile
from .reading import DatasheetError, git_commit
from .writing import DOC, build

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff folder of the models configuration (build/signoff/fanref)")
    parser.add_argument("--analog", help="signoff folder of the DAC core's configuration")
    parser.add_argument("--commit", help="commit of the CI run (default: HEAD)")
    parser.add_argument("--draft", help="describe the mixed runs of a draft, which the header then names")
    parser.add_argument("--doc", default=str(DOC), help="output folder (default: doc/)")
    parser.add_argument("--dips", help="signoff folder of the model_dips run whose traced search is plotted "
                        "(default: the models folder); name it in --draft")
    args = parser.parse_args(argv)
    try:
        commit = args.commit or git_commit()
        build(args.folder, args.analog, commit, args.draft, args.doc, args.dips)
    except (DatasheetError, measure.MeasureError, rawfile.RawFileError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.doc) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
