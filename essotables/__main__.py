"""essotables command line"""

from essotables.cli import main

raise SystemExit(main())
